# Thresholds of the extracted ladder beyond the bisection bracket

The thresholds bench on the quantizer core with both cells extracted (`signoff sim signoff/quantizer_core.toml thresholds --corner tt`, ladder grid 60, 51, 82, 113, 7 + 7 of commit 6f709f4) stopped with threshold 0 outside its initial bracket. The same bench with the schematic netlists gave 21.97 mV at tt. Two runs with one cell extracted and the other from its schematic separated the causes.

With the extracted ladder and the schematic comparator, the bisection ended at -300 mV or beyond, -209.6, -101.5, -25.6, +25.3, +100.6, +208.4 and +300 mV or beyond at the pins, against ±37.5, ±112.5, ±187.5 and ±262.5 mV: the outer thresholds moved out and the inner ones in, which is the pattern of a node shunt much larger than the one the grid was solved for. The wiring capacitance of the floating nodes in that extraction was 73 to 135 fF, against a grid solved for a shunt of 4.5% of C0 (30 fF) on the schematic.

With the extracted comparator as well, every bracket ended at its lower edge. The first comparator layout gave OP 38.7 fF and OM 32.1 fF of wiring, because each channel stacked the tracks in one fixed order and OP's neighbours were not the mirror image of OM's. A run of the extracted comparator with the schematic ladder ended at the lower edge of every bracket too, so the offset was the comparator's. The tracks are now ordered so that mirrored nets have mirrored neighbours (OP 37.8 fF, OM 36.1 fF). With both cells of the current layout extracted, the bisection at tt ended at -300 mV or beyond, -215.8, -100.9, -24.5, +24.2, +100.1, +213.4 and +300 mV or beyond at the pins, which is symmetric again and leaves the ladder's shunt as the one cause.

The ladder's part needs the grid to be solved again for the extracted node capacitance below, from `signoff extract signoff/quantizer_core.toml qladder` of the current layout, read with python/texladq/parasitics.py. The capacitance to the partner node does not move a threshold, because both nodes start from VREFN and are equal at the threshold. The capacitance to the neighbouring nodes of the same chain lies across the ladder capacitor between them and grows with its unit count (about 0.35 fF a unit).

| node | total, fF | to its partner | to VSS, VDD and the references | to other nodes and plates |
|---|---|---|---|---|
| TPP0 | 80.4 | 25.1 | 21.2 | 34.1 |
| TPN0 | 80.1 | 25.1 | 17.2 | 37.8 |
| TPP1 | 92.8 | 25.4 | 23.0 | 44.4 |
| TPN1 | 94.9 | 25.4 | 22.9 | 46.5 |
| TPP2 | 123.4 | 27.6 | 31.7 | 64.1 |
| TPN2 | 119.6 | 27.6 | 33.6 | 58.4 |
| TPP3 | 76.9 | 22.2 | 19.8 | 34.9 |
| TPN3 | 84.2 | 22.2 | 25.2 | 36.9 |
| TNP0 | 80.6 | 24.6 | 17.6 | 38.5 |
| TNN0 | 81.3 | 24.6 | 21.7 | 35.0 |
| TNP1 | 96.1 | 24.9 | 23.8 | 47.4 |
| TNN1 | 94.4 | 24.9 | 23.9 | 45.6 |
| TNP2 | 122.1 | 27.3 | 35.0 | 59.9 |
| TNN2 | 126.6 | 27.3 | 33.3 | 66.0 |
| TNP3 | 87.8 | 22.2 | 27.7 | 37.8 |
| TNN3 | 80.8 | 22.2 | 22.4 | 36.1 |

These figures cover the ladder cell only. The wiring from the node ports to the comparators is not drawn yet and will add to them.
