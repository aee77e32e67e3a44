# Thresholds of the extracted ladder beyond the bisection bracket

## Failure

The thresholds bench on the quantizer core with both cells extracted (`signoff sim signoff/quantizer_core.toml thresholds --corner tt`, ladder grid 60, 51, 82, 113, 7 + 7 of commit 6f709f4) stopped with threshold 0 outside its initial bracket. The same bench with the schematic netlists gave 21.97 mV at tt. Two runs with one cell extracted and the other from its schematic separated the causes.

With the extracted ladder and the schematic comparator, the bisection ended at -300 mV or beyond, -209.6, -101.5, -25.6, +25.3, +100.6, +208.4 and +300 mV or beyond at the pins, against ±37.5, ±112.5, ±187.5 and ±262.5 mV. The outer thresholds moved out and the inner ones in, which is the pattern of a node shunt much larger than the one the grid was solved for.

With the extracted comparator as well, every bracket ended at its lower edge. The first comparator layout gave OP 38.7 fF and OM 32.1 fF of wiring, because each channel stacked the tracks in one fixed order and OP's neighbours were not the mirror image of OM's. The tracks are now ordered so that mirrored nets have mirrored neighbours (OP 37.8 fF, OM 36.1 fF), and with both cells extracted the bisection at tt ended at -300 mV or beyond, -215.8, -100.9, -24.5, +24.2, +100.1, +213.4 and +300 mV or beyond on grid 60, 53, 91, 125, 7 + 7, which is symmetric again and leaves the ladder's wiring as the one cause.

## Cause

The floating nodes of that layout carry 81 to 137 fF of wiring (`signoff extract signoff/quantizer_core.toml qladder`), against a grid solved for the preamplifiers' decision shunt and 1.5 to 10 fF of estimated wire load. The wiring is not a plain shunt, and each part acts in its own way:

| part | share of a node's wiring | effect |
|---|---|---|
| to the partner node of the same comparator | 22 to 30 fF | none on its own comparator's threshold, but twice its value as a shunt on the difference of the two chains at the other nodes |
| to the neighbouring nodes of the same chain | 13 to 33 fF | in parallel with the ladder capacitor between them, about 0.26 fF a unit of the larger one |
| to nodes of the partner chain one place along | 5 to 8 fF | a bridge across the pair |
| to VSS, VREFN, VCM and the switch nets | 17 to 36 fF | a shunt |
| node 0 to the input plates | 14 fF to its own, 1 to 5 fF to the other | in parallel with C0, less the coupling across |

The partner coupling was first taken to leave every threshold alone, because the two nodes of a comparator are equal at its threshold. That holds for the coupling at that node only: at threshold j the nodes k other than j differ, and the partner coupling there loads the difference of the chains. Dropping it from the model moves the outer thresholds of the old grid by about 80 mV referred to the input.

python/texladq/ladder.py (`pair_gains`) solves both chains of a pair together with the extracted wiring, each net of the extraction given its role (parasitics.py, `pair_wiring`). For the extraction of grid 60, 53, 91, 125, 7 + 7 it put the pin thresholds at ±24.6, ±100.3, ±205.1 and ±330.9 mV, against ±24.4, ±100.5 and ±214.6 mV read by the bench.

## Fix

The grid is solved for the extracted wiring and for the preamplifiers' decision shunt less the wire loads that the schematic fit carried. C4 must be even, and a unit of C4 moves the outer threshold by several mV, so `best_grid` holds C4 at each even count around its solution and fits C1 to C3 to it. On C0 = 60 the best grid still erred 7.7 mV over the shunt scale of 0.9 to 1.1, and C0 = 56 gave 4.1 mV. The new grid enlarges the array, which changes its wiring, so the grid was drawn, extracted and solved again:

| step | grid | worst computed error, shunt scale 0.9 to 1.1 |
|---|---|---|
| old grid on its own extraction | 60, 53, 91, 125, 7 + 7 | 137 mV at scale 1 |
| solved for that extraction | 60, 76, 151, 214, 8 + 8 | 12.6 mV |
| C0 = 56, solved for the extraction of the step above | 56, 79, 159, 230, 8 + 8 | 7.8 mV on its own extraction |
| solved again | 56, 80, 160, 229, 8 + 8 | 5.7 mV on its own extraction |
| node resets widened to 6u, solved again | 56, 80, 162, 231, 8 + 8 | 5.4 mV on its own extraction |
| decision shunt fitted again on the schematic with the drawn wiring (ladder_grid.md), solved again | 56, 84, 163, 234, 8 + 8 | 7.0 mV on its own extraction, 2.2 mV at scale 1 |

`make ladder-grid` extracts the ladder and prints the errors of the built grid, its node gains and the best grid for the current wiring. The schematic carries the extracted wiring of this grid as wire loads between the same nets (PAIR_WIRING in xschem/schematics.py, the mean of both pairs), so schematic runs see the loads of the drawn ladder.

The wiring lowers the node gains to 0.549, 0.344, 0.272 and 0.244, against 0.762, 0.543, 0.448 and 0.396 on the old grid with its schematic loads. Comparator j's offset is therefore referred to the input by 3.64, 5.81, 7.35 and 8.20, so the 1.83 mV sigma of the comparator gives 52.4 mV at 3.5 sigma at the outer thresholds, above the 42 mV that the threshold budget gives the comparators. The larger part of the loss is the wiring to fixed nets and along the chain, which grows with the columns. Moving the partner coupling to a shield would raise the gains by 5 to 14%.
