# Quantizer figures of earlier grids and drawings

These runs were made on grids and drawings that the built core has replaced. They are kept for the causes that they show. The present figures are in doc/quantizer.md.

## Schematic of grid 60, 53, 91, 125, 7 + 7

All figures in this section are from the schematic netlists (build/xschem) of grid 60, 53, 91, 125, 7 + 7, from `signoff sim signoff/texladq.toml BENCH --corner CORNER`. The current grid's figures are under Core bench. They also predate the latch pair's equaliser (MEQ) and the preamplifier at 10 uA. With both, comparator_delay reads 0.7842 ns and 16.18 uW at tt and 1.3229 ns and 12.91 uW at ss_cold (`signoff sim signoff/texladq.toml comparator_delay --corner CORNER --samples 0`, schematic), so eight comparators draw about 129 uW at tt. It was not run at ff_hot. The thresholds and dwa_timing benches run the quantizer behind clkgen, with INT2 and the bias cell.

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| worst threshold error, input-referred | 2.64 mV | 9.67 mV | 4.98 mV | thresholds |
| latch edge (P1E falling) to D at 2 mV through the ladder, worst of eight | 0.813 ns | 1.360 ns | 0.590 ns | dwa_timing |
| overdrive read across the comparators' inputs | 1.97 to 2.00 mV | 1.87 to 2.16 mV | 1.94 to 1.97 mV | dwa_timing |
| decision delay at 2 mV from 50 ohm, LATCH rising to D | 0.721 ns | 1.204 ns | 0.540 ns | comparator_delay |
| comparator power with its preamplifier, one comparator | 9.05 uW | 7.00 uW | 11.41 uW | comparator_delay |

dwa_timing's valid_ns (comparator plus the DWA's path by STA) reads 1.258, 2.046 and 0.885 ns, and P2D rises 3.01, 4.11 and 2.44 ns after the latch edge, 1.75, 2.07 and 1.55 ns after the DWA output is valid (tt, ss_cold, ff_hot). The tt dwa_timing run still had the 2 kohm stand-in on QP and QN in place of INT2, and the ss_cold and ff_hot runs carry INT2. Eight comparators draw 72 uW at tt. At the crossings comparator_delay reads 1.227 ns (7.35 uW) at ss, 85 C, 1.08 V with wcs passives (`--corner ss_cold --at temp=85`) and 0.463 ns (11.11 uW) at ff, -40 C, 1.32 V with bcs passives (`--corner ff_hot --at temp=-40`).

The thresholds at the pins, in mV, are:

| threshold | ideal | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| D0, D7 | -/+262.5 | -/+263.82 | -/+261.77 | -/+264.99 |
| D1, D6 | -/+187.5 | -187.94, +188.23 | -187.65, +187.94 | -/+187.94 |
| D2, D5 | -/+112.5 | -112.35, +112.65 | -110.01, +110.30 | -/+111.47 |
| D3, D4 | -/+37.5 | -36.18, +36.48 | -/+32.67 | -/+35.60 |

The eight fixed-seed mismatch samples at tt (`--corner tt --samples 8`) read worst errors of 18.46, 20.80, 20.22, 10.25, 13.18, 12.01, 16.11 and 26.66 mV (samples 1 to 8), so the worst is 26.66 mV. The resolution of every threshold run is 0.59 mV at the input.

| cell | transistors |
|---|---|
| strongarm | 29 |
| qladder | 46 |
| quantizer | 278 |


## Core bench on earlier drawings

On the schematic of grid 60, 53, 91, 125, 7 + 7 (commit 9b883ec) at tt, the two benches agree within 0.6 mV at the pins, which is two steps of the bisection, and the core bench takes half the CPU time:

| threshold, pin mV | thresholds (models configuration) | core bench |
|---|---|---|
| D0, D7 | -264.11, +264.11 | -264.70, +264.70 |
| D1, D6 | -188.23, +188.23 | -188.53, +188.82 |
| D2, D5 | -112.35, +112.35 | -112.65, +112.65 |
| D3, D4 | -36.18, +36.18 | -36.18, +36.48 |
| worst error at the input | 3.223 mV | 4.395 mV |
| CPU | 442.8 s | 210.5 s |

On the previous grid (56, 84, 163, 234, 8 + 8), drawn with the switches at the left and a bus under the array, and before the latch had its drain equaliser, the runs read as follows. Where the memory check stopped a run, the worst error is that of its eight bisection rounds, read back from their records, and the row has no figure.

| run | corner | netlists | worst error at the input | memory check |
|---|---|---|---|---|
| core bench | tt | schematic with the drawn wiring | 2.05 mV | passed |
| core bench | tt | extracted | 17.87 mV | D0 fails |
| core bench | ss_cold | extracted | 36.04 mV | D0 fails |
| core bench | ff_hot | extracted | 49.51 mV | D0 fails |
| core bench | ff_hot | extracted ladder, schematic comparators | 31.35 mV | passed |
| thresholds (models configuration) | ss_cold | schematic with the drawn wiring | 7.91 mV | D0 fails |

| threshold, pin mV | schematic, tt | extracted, tt | extracted, ss_cold | extracted, ff_hot | extracted ladder, ff_hot |
|---|---|---|---|---|---|
| D0, D7 | -262.94, +263.23 | -271.44, +264.99 | -269.97, +269.38 | -287.26, +265.28 | -278.17, +273.19 |
| D1, D6 | -187.65, +187.94 | -193.80, +189.11 | -203.76, +205.52 | -203.76, +185.30 | -196.44, +192.63 |
| D2, D5 | -111.47, +111.77 | -115.28, +112.65 | -126.42, +128.17 | -119.97, +106.49 | -114.70, +112.35 |
| D3, D4 | -38.23, +38.53 | -39.70, +38.82 | -40.87, +41.16 | -41.46, +34.13 | -38.53, +37.65 |

All eight thresholds of the extracted core at ff_hot move by about -11, -9, -7 and -4 mV at the pins from the outer pair inwards, which is about 2.4 mV at every comparator's input: a systematic offset of the drawn comparator, which the run with schematic comparators does not show. The symmetric part moves the outer thresholds 7 to 14 mV outward at the pins at ss_cold and ff_hot, because the decision shunt that the grid is solved for was fitted at tt. A run on the extracted core took about 20 minutes of wall time on a loaded machine, against about 4 on the schematic.

With the drain equaliser the runs read:

| run | corner | netlists | worst error at the input | memory check |
|---|---|---|---|---|
| thresholds (models configuration) | ss_cold | schematic with the drawn wiring | 8.496 mV | passed |
| core bench | tt | extracted | no figure | D0 fails |

The extracted comparator kept a memory of its own, because its preamplifier settled too slowly on the drawn AP and AM wiring. With the 10 uA preamplifier and its 52 kohm loads the runs read:

| run | corner | netlists | worst error at the input | memory check |
|---|---|---|---|---|
| thresholds (models configuration) | ss_cold | schematic with the drawn wiring | 8.496 mV | passed |
| core bench | tt | extracted | 18.457 mV | passed |

At ss_cold the extracted comparator still remembers about 1 mV at its input in a deck of one comparator, and the core bench has not been run there (doc/notes/quant-comparator-memory.md).

On the compact ladder (grid 56, 60, 108, 149, 7 + 7, doc/layout.md) with the same comparators, the core bench on the extracted core (`signoff sim signoff/quantizer_core.toml thresholds --corner CORNER`) read as follows. At ss_cold the memory check stopped the run at D0, and the figures there are those of its eight bisection rounds, read back from their records.

| corner | worst error at the input | memory check | CPU |
|---|---|---|---|
| tt | 6.152 mV | passed | 996 s, 105 periods |
| ss_cold | 17.29 mV (rounds only) | D0 fails | |
| ff_hot | 27.246 mV | passed | 907 s, 105 periods |

| threshold, pin mV | D0 | D1 | D2 | D3 | D4 | D5 | D6 | D7 |
|---|---|---|---|---|---|---|---|---|
| tt | -262.94 | -185.60 | -109.42 | -35.60 | +36.77 | +111.18 | +187.35 | +264.70 |
| ss_cold | -255.62 | -178.86 | -105.32 | -32.96 | +39.40 | +114.70 | +189.99 | +264.70 |
| ff_hot | -276.12 | -194.38 | -114.40 | -38.23 | +32.37 | +105.03 | +182.37 | +262.06 |

| error at the input, mV | D0 | D1 | D2 | D3 | D4 | D5 | D6 | D7 |
|---|---|---|---|---|---|---|---|---|
| tt | -0.88 | +3.81 | +6.15 | +3.81 | -1.47 | -2.64 | -0.29 | +4.40 |
| ss_cold | +13.77 | +17.29 | +14.36 | +9.08 | +3.81 | +4.39 | +4.98 | +4.39 |
| ff_hot | -27.25 | -13.77 | -3.81 | -1.47 | -10.25 | -14.94 | -10.25 | -0.88 |

The ladder is drawn as a mirror image about its axis, which by itself moves mirrored thresholds by opposite amounts. At tt the runs show, besides that odd part (-2.6, +2.1, +4.4 and +2.6 mV from D0/D7 inward), a common shift of +1.8 mV at the input for the outer three pairs and +1.2 mV for the inner pair, whose source has not been traced. At ff_hot the common shift is -14.1, -12.0, -9.4 and -5.9 mV from the outer pair inward, close to 2.2 mV at every comparator's input times its referral factor, which is the drawn comparator's systematic offset seen before. The resolution of the bisection is 0.59 mV at the input.
