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

The same fit on the schematic with the drawn wiring as wire loads (grid 56, 80, 162, 231, 16, `signoff sim signoff/quantizer_core.toml thresholds --corner tt --schematic -D netlists=xschem`) read the thresholds 0.3, 2.1, 4.0 and 6.0 mV outward at the pins from nodes 0 to 3, which 2.7 units more at node 0 reproduce within 0.34 mV. A shunt at a node does not move that node's own threshold, so this run fixes the shunts at nodes 1 to 3 only through node 0's and leaves them as they were. The decision shunt is therefore 5.80, 4.68, 4.24 and 2.10 units (64, 51, 47 and 23 fF), COMPARATOR_SHUNTS in ladder.py. It was fitted on the schematic comparator and has not been fitted again on the drawn one, whose input wiring adds a few fF a node; the built grid is solved with it, and the extracted core's thresholds (doc/quantizer.md) show what is left.

## Drawn wiring

The drawn ladder adds 46 to 80 fF of wiring at each floating node: 4 to 6 fF to the partner node, 12 to 26 fF to each neighbour along the chain, 14 to 27 fF to fixed nets (mostly the substrate under the next capacitor's bottom plate) and 11 to 12 fF from node 0 to its own input plate (doc/layout.md). `pair_gains` solves both chains of a pair together with every coupling in its place, and `ladder.drawn_wiring` reads them from the extracted netlist. The schematic carries no wire loads, since both configurations simulate the extracted ladder.

## Grid

C4 must be an even number of units for the split, and one unit of C4 moves the outer threshold by several mV, so `best_grid` takes the two even counts around the solved C4 and fits C1 to C3 to each. The scale of 0.9 to 1.1 on the decision shunt covers the spread of the capacitor corners on C0 (cap_wcs and cap_bcs) and the uncertainty of the fit. The layout fits C3 into the eight columns between the channels of comparators 2 and 3, so the band height follows C3, and a grid is drawn, extracted and solved until it repeats:

| step | grid | worst computed error on its own extraction, scale 0.9 to 1.1 | at scale 1 |
|---|---|---|---|
| first cut, solved for 12 fF to fixed nets and 5 fF to the partner at every node, 18 rows | 56, 59, 104, 142, 7 + 7 | 20.1 mV | 13.2 mV |
| solved for that extraction, 19 rows | 56, 61, 107, 147, 7 + 7 | 7.3 mV | 2.9 mV |
| solved again | 56, 60, 108, 149, 7 + 7 | 6.8 mV | 0.75 mV |

The next solution, 56, 61, 106, 148, 7 + 7, would gain 0.2 mV, so the built grid is (56, 60, 108, 149, 7 + 7), 1524 units in the four chains with the unit of 11 fF (cap_cmim 2.656 um square, C0 = 616 fF). A smaller C0 shrinks the array but lowers the node gains: C0 = 48 solves to 48, 52, 99, 138, 6 + 6 at 7.5 mV, with an outer referral factor of 6.35.

With the drawn wiring the node gains are 0.673, 0.461, 0.375 and 0.334, so an offset at comparator j is referred to the input by 2.97, 4.34, 5.33 and 5.99 for j = 0 to 3. GRID_SHUNTS in ladder.py are the single-chain shunts that give these gains (14.9, 13.4, 14.4 and 8.2% of C0), for the benches that only scale by the node gains.
