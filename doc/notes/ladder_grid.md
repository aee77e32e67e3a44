# Ladder grid and node shunt

Each chain is C0, C1, C2, C3 and C4 between the input plate and the reference, with C4 split into two equal halves (C4A to the reference, C4B to VCM). With no shunt at the floating nodes the exact ratios C1..C4/C0 are 11/16, 143/144, 65/48 and 5/24 ('A Compact Switched-Capacitor Multi-Bit Quantizer for Low-Power High-Resolution Delta-Sigma ADCs', section III). A shunt Cp at the nodes lowers the node gains and moves the outer thresholds outward, so the ratios used are solved for the shunt that the ladder actually carries when the comparators decide (python/texladq/ladder.py).

## Shunt at the decision

The comparators are in reset while the ladder settles in phase 1, but the thresholds are set by the shunt at the moment of decision. At the latch edge the comparators far from their thresholds decide within 0.2 ns, and their 4u/0.5u input devices then sit in deep triode with the tail node at VDD, so their whole gate capacitance loads the floating nodes while the comparator near its threshold is still deciding (doc/notes/quant-decision-shunt.md). The estimate per node is therefore:

| part | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| comparator input in reset | 5.8 fF | 5.8 fF | 6.2 fF | AC analysis of the strongarm netlist |
| input pair inversion at the decision | 15.5 fF | 15.5 fF | 15.5 fF | fitted to the first tt thresholds run, held at every corner |
| reset switch, 3u off | 2.8 fF | 2.8 fF | 2.8 fF | AC analysis (1.9 fF for 2u, scaled) |
| route | 1.5 fF | 1.65 fF | 1.35 fF | wire load in the schematic, cap corner applied |
| MIM bottom plate of the next capacitor | 0.6% of C1, C2, C3 on nodes 0, 1, 2 | | | Metal5 plate about 4.5 um over the substrate, with fringe |

Cp/C0 per node (nodes 0 to 3) is then:

| corner | C0 | Cp/C0 | computed errors, ±1/8, ±3/8, ±5/8, ±7/8 | worst |
|---|---|---|---|---|
| tt | 660 fF | 4.39, 4.70, 5.01, 3.88% | 0.7, 0.1, 0.4, 1.4 mV | 1.4 mV |
| ss_cold (cap wcs) | 726 fF | 4.06, 4.37, 4.68, 3.55% | 1.6, 0.9, -0.5, -1.9 mV | 1.9 mV |
| ff_hot (cap bcs) | 594 fF | 4.86, 5.17, 5.48, 4.35% | -0.5, -0.9, 1.6, 6.1 mV | 6.1 mV |

Errors are input-referred and positive outward. The Cp is estimated from the schematic. Extraction with the layout will replace the route and bottom-plate rows.

## Grid

The exact ratios for a uniform shunt of 4.5% of C0 are 0.8386, 1.3567, 1.8846 and 0.2319. C4 must be an even number of units for the split, which forces a fine grid. On C0 = 60 units the best rounding is (60, 51, 82, 113, 14), with a unit of 11 fF (cap_cmim 2.656 um square) and C0 = 660 fF. Over a uniform shunt between 3.8% and 5.2% of C0 it errs at most 7 mV.

| grid | shunt/C0 | worst computed error |
|---|---|---|
| (20, 14, 20, 27, 4) | 0.9 to 1.9% | 16 mV |
| (20, 14, 20, 27, 4) | 4.5% | 30 mV (measured 30.2 mV at tt) |
| (60, 51, 82, 113, 14) | 3.8 to 5.2% | 7 mV |
| (60, 51, 82, 113, 14) | 1.4% | 30 mV |

A smaller input pair would bring the shunt back near 1.4% of C0, but the pair's area is set by the 2.5 mV offset budget (PMOS delvto 2.2 mV um in the kit, 3.1 mV um for the pair), and a C0 of 70 times the decision shunt (2 pF) would triple OTA2's load.
