# Ladder grid, decision shunt and drawn wiring

Each chain is C0, C1, C2, C3 and C4 between the input plate and the reference, with C4 split into two equal halves (C4A to the reference, C4B to VCM). With no shunt at the floating nodes the exact ratios C1..C4/C0 are 11/16, 143/144, 65/48 and 5/24 ('A Compact Switched-Capacitor Multi-Bit Quantizer for Low-Power High-Resolution Delta-Sigma ADCs', section III). Capacitance at the nodes lowers the node gains and moves the outer thresholds outward, so the ratios used are solved for the loads that the ladder carries when the comparators decide (python/texladq/ladder.py, `solve_ratios` and `best_grid`).

## Shunt at the decision

The shunt that sets the thresholds is the one at the moment of decision, not the one in reset (quant-decision-shunt.md). With the preamplifier in each comparator it is the preamplifier pair's gate capacitance, partly to the supply and partly across to the partner node through the common tail, and it changes as the pairs of the comparators far from their thresholds are steered. It is therefore fitted to a thresholds run and not estimated device by device.

The tt thresholds run with the preamplifier on grid 60, 51, 82, 113, 14 read these pin thresholds (schematic, `signoff sim signoff/texladq.toml thresholds --corner tt --samples 0`):

| threshold | D0, D7 | D1, D6 | D2, D5 | D3, D4 |
|---|---|---|---|---|
| pin, mV | -278.17, +278.47 | -193.80, +193.80 | -111.18, +111.47 | -35.01, +35.30 |
| error at the input, mV | -31.3, +31.9 | -12.6, +12.6 | +2.6, -2.1 | +5.0, -4.4 |

Shunts of 5.90, 8.85, 8.43 and 3.73% of C0 at nodes 0 to 3 (the same on every chain) reproduced them within 0.3 mV. That schematic carried 1.5 fF of route and 0.6% of the next capacitor's bottom plate at each node, which leaves 3.10, 4.68, 4.24 and 2.10 units for the preamplifiers.

The same fit on the schematic with the drawn wiring as wire loads (grid 56, 80, 162, 231, 16, `signoff sim signoff/quantizer_core.toml thresholds --corner tt --schematic -D netlists=xschem`) read the thresholds 0.3, 2.1, 4.0 and 6.0 mV outward at the pins from nodes 0 to 3, which 2.7 units more at node 0 reproduce within 0.34 mV. A shunt at a node does not move that node's own threshold, so this run fixes the shunts at nodes 1 to 3 only through node 0's and leaves them as they were. The decision shunt is therefore 5.80, 4.68, 4.24 and 2.10 units (64, 51, 47 and 23 fF), COMPARATOR_SHUNTS in ladder.py.

## Drawn wiring

The drawn ladder adds 97 to 226 fF of wiring at each floating node, to the partner node, along the chain, across the pair and to fixed nets (ladder-extracted-node-capacitance.md). `pair_gains` solves both chains of a pair together with every coupling in its place, and `ladder.drawn_wiring` reads them from the extracted netlist. The schematic carries the mean of both pairs' wiring as wire loads between the same nets (PAIR_WIRING in xschem/schematics.py).

## Grid

C4 must be an even number of units for the split, and one unit of C4 moves the outer threshold by several mV, so `best_grid` takes the two even counts around the solved C4 and fits C1 to C3 to each. On the extracted wiring, C0 = 56 rounds better than 60 (4.1 against 7.7 mV with the first decision shunt, 5.3 against 7.1 mV with the second). The built grid is (56, 84, 163, 234, 8 + 8), with the unit of 11 fF (cap_cmim 2.656 um square, C0 = 616 fF).

| grid | loads | worst computed error |
|---|---|---|
| (60, 53, 91, 125, 14), the previous grid | fitted shunts, schematic wire loads | 2.2 mV |
| (60, 53, 91, 125, 14) | its own extraction | 137 mV |
| (56, 84, 163, 234, 16) | its own extraction, decision shunt scaled by 1 | 2.2 mV |
| (56, 84, 163, 234, 16) | its own extraction, decision shunt scaled by 0.9 to 1.1 | 7.0 mV |

A scale of 0.9 to 1.1 on the decision shunt covers the spread of the capacitor corners on C0 and the uncertainty of the fit.

With the drawn wiring the node gains are 0.549, 0.344, 0.272 and 0.244, so an offset at comparator j is referred to the modulator input by 3.64, 5.81, 7.35 and 8.20 for j = 0 to 3. GRID_SHUNTS in ladder.py are the single-chain shunts that give these gains (26.0, 29.2, 33.1 and 19.7% of C0), for the benches that only scale by the node gains.
