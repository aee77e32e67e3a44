# Quantizer

The quantizer is a capacitive ladder with eight comparators. Four chains (positive and negative thresholds, P and N sides) each run from an input plate through C0, C1, C2, C3 to a split C4, and comparator j compares node j of the P chain with node j of the N chain, so all eight share a zero threshold. In phase 1 the input plates follow OTA2's output (QP, QN) and the reference half of C4 on one chain of each pair falls from VREFP to VREFN, which sets the thresholds at ±1/8, ±3/8, ±5/8 and ±7/8 of 0.6 V referred to the modulator input. The comparators fire on the rising edge of LATCH, and P2D resets every node to VREFN (0.3 V) and the input plates to VCM after every comparator has decided.

## Ports

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | |
| QP, QN | input | OTA2 output, the ladder input in normal operation |
| INP, INN | input | modulator input, the ladder input while TEST is high |
| VREFP, VREFN, VCM | input | 0.9 V, 0.3 V, 0.6 V |
| P1, P1B | input | evaluation phase |
| P2D, P2DB | input | ladder reset |
| LATCH | input | high evaluates, the rising edge is the latch edge |
| TEST | input | high selects INP, INN as the ladder input |
| D0..D7 | output | thermometer code, D0 for the lowest threshold, held by an SR latch until the next latch edge |
| VBP | input | the bias cell's pmos gate line (pmos 20u/1u per 20 uA), 10 uA into each preamplifier |

qladder brings out the sixteen ladder nodes as TPP0..3, TPN0..3 (positive pair) and TNP0..3, TNN0..3 (negative pair), and its pins are unchanged. D(4+j) comes from TPPj against TPNj and D(3-j) from TNPj against TNNj. strongarm's pins are VDD, VSS, INP, INN, LATCH, D and VBP, and D is high when INP is above INN.

## Ladder

The unit is a cap_cmim of 2.656 um square (11 fF), and each chain uses 56, 60, 108, 149 and 7 + 7 units (C0 = 616 fF, 1524 units in the four chains). Every ratio capacitor is drawn as that many unit instances, each with its own mismatch draw, as in the layout's array (doc/notes/ladder-unit-mismatch.md). The ratios are solved for the loads that the nodes carry at the decision: the preamplifiers' decision shunt, fitted to a tt thresholds run, and the wiring of the drawn ladder, which the schematic carries as wire loads between the same nets (doc/notes/ladder_grid.md). Every bottom plate faces the input side of its capacitor, and C4 turns its bottom plate to the driven end.

The stepped end of each stepping chain is pulled to VREFN on P1 and then held there by a keeper until P2D rises, so it stays driven while the slowest comparator decides (doc/notes/quant-reference-release.md).

| device | size | reason |
|---|---|---|
| node reset, 16 nmos | 5u/0.13u, one finger | 0.6 kohm at 0.3 V at ss_cold, 1.7 ns against the 2.9 pF of node 2, which 6u took 2.3 ns to do with the old grid's 4.5 pF |
| plate reset, 2 TG | 24u + 48u | 1.4 kohm at VCM at ss_cold against both C0 of a side |
| plate select, 2 TG on P1 | 24u + 48u | 1.3 kohm at ss_cold, in series with the test select |
| test select, 4 TG | 24u + 48u | static, 1.3 kohm at ss_cold |
| reference half of C4, 2 pmos to VREFP and 2 nmos to VREFN | 1u/0.13u | drives the 77 fF of C4A |
| keeper inverter, 2 | 0.5u/0.5u pmos, 0.5u/0.13u nmos | reads the stepped end, long pmos for leakage at 0.9 V |
| keeper path, 2 pairs of nmos in series | 1u/0.13u | holds the stepped end, opened by P2D |
| TEST inverter | 1u, 0.5u | static |

The input plate reaches its pin through two transmission gates in series (test select, then plate select on P1), which at ss_cold sit near weak inversion when the plate is within a few tens of mV of VCM. The edges of P2D and P1 first kick the plate about 40 mV away from VCM, and with 8u + 16u gates it had not recovered at the latch edge: the plate stayed up to 8.9 mV short of its pin at ±30 mV about VCM. Gates three times wider leave at most 0.56 mV (at ±40 mV), and less than 0.01 mV from ±80 mV outward. These figures are from a deck of the schematic ladder with its wire loads at ss_cold (1.08 V, -40 C, wcs capacitors), the ss_cold clock phases of the thresholds bench and the pins through 50 ohm, read at the LATCH rising edge; they do not move between a 10 ps and a 50 ps maximum step.

## Comparator

Each comparator is a static pmos preamplifier ahead of a StrongARM latch. The preamplifier's 8u/0.5u input pair runs at a gm/Id near 17 on a 10 uA tail (10u/1u on VBP) into 52 kohm rppd loads to VSS, so its gain is gm times 52 kohm: 4.5 at tt, 5.4 at ss_cold and 3.8 at ff_hot by DC analysis. The gain at ff_hot is below the 4 to 5 of the plan; loads near 107u would raise it to 4, which has not been run. The loads are kept small because the preamplifier has to settle from a saturated cycle before the next latch edge, with about 12.6 fF of drawn wiring on each of AP and AM. The tail current was doubled to hold the gain at the lower load resistance (doc/notes/quant-comparator-memory.md). The latch keeps its earlier sizes: a pmos input pair (4u/0.5u) driven from the preamplifier outputs, cross-coupled pmos (2u/0.13u) and nmos (1u/0.25u), output reset on LATCH low, two skewed inverters that ignore the losing output's bump, a NAND SR latch and an output inverter. A local inverter makes the active-low clock. In reset a pmos equaliser on LATCH joins the drains of the latch's input pair (XP, XM), which the output reset leaves floating near |Vtp| and which otherwise keep the last decision into the next one (doc/notes/quant-comparator-memory.md).

| device | size | reason |
|---|---|---|
| preamplifier tail | 10u/1u | 10 uA, half the bias cell's 20u/1u diode |
| preamplifier pair | 8u/0.5u | gm/Id near 17 at 5 uA a side, 4 um2 for offset |
| preamplifier loads | rppd 0.5u x 100u | 52 kohm, low temperature coefficient, a short time constant on the drawn wiring |
| latch input pair | 4u/0.5u | 2 um2, its offset is divided by the preamplifier's gain |
| latch drain equaliser | 4u/0.13u pmos | weak inversion at the level of XP and XM, as the cross-coupled pmos that leave them there, so it tracks them over the corners |

### Offset

The comparator_offset bench bisects the offset of the nominal comparator and of copies with one device moved by one sigma of each of the kit's mismatch parameters (threshold, length, width, mobility, and the rppd sheet resistance), and sums the pair shares. At tt on the schematic (`signoff sim signoff/texladq.toml comparator_offset --corner tt`), the offset sigma at the comparator input is:

| device group | sigma at the comparator input |
|---|---|
| preamplifier input pair | 1.572 mV |
| preamplifier loads | 0.173 mV |
| latch input pair | 0.665 mV |
| latch cross-coupled pmos | 0.690 mV |
| latch cross-coupled nmos | 0.615 mV |
| latch output reset | 0.035 mV |
| comparator | 1.949 mV |

The latch's groups sum to 1.14 mV at the comparator input, which is 5.1 mV at the latch's own inputs divided by the gain of 4.5. The loads' share doubled from 0.090 mV with the 88 kohm loads of 85 um2, which had half the current and twice the area. The cross-coupled pmos share was 0.328 mV before the drain equaliser. Without it, XP and XM settled in reset at levels set by the thresholds of those pmos, which probably cancelled part of their offset. The referral factor of comparator j is 1/(ku alpha_j), with the node gains alpha_j of the built grid with its drawn wiring:

| comparator | outputs | referral factor | input-referred sigma | 3.5 sigma |
|---|---|---|---|---|
| 0 | D3, D4 | 2.97 | 5.79 mV | 20.3 mV |
| 1 | D2, D5 | 4.34 | 8.46 mV | 29.6 mV |
| 2 | D1, D6 | 5.33 | 10.38 mV | 36.3 mV |
| 3 | D0, D7 | 5.99 | 11.68 mV | 40.9 mV |

## Figures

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

## Test mode

With TEST high the input plates take INP and INN, and the thresholds appear at the pins at half their loop value. The thresholds bench bisects each of them in eight rounds of one warm-up cycle and eight cycles, cycle k holding the guess for threshold k, and then checks that no cycle remembers the one before: each threshold is probed 1 mV above and below its estimate, each probe following a cycle at the far opposite input (±0.28 V). Each run is one transient of 9 or 33 clock periods.

clkgen makes every phase from CLK (25.6 MHz, 50 ohm, 100 ps edges), with RSTN and TEST held high, and its outputs carry the clock loads of the rest of the modulator. INT2, held in reset by test mode, drives QP and QN, and the bias cell takes 20 uA from the bench. INT1 is not in the deck, and its output in reset is stood in for by VCM through 50 ohm on X1P and X1N. The clock loads of benches/clock_loads.inc include INT2's switches, which the deck now also carries. The decisions are read 10 ns after each falling CLK edge, where LATCH must have risen exactly once, and the input for the next cycle changes at that moment. Each D output drives 5 fF.

The transient uses a print step of 1 ns and a maximum step of 2 ns. Below that the decisions of a bisection round do not change, and above it the step count no longer falls, because the time steps are spent at the clock edges and in the comparator decisions.

## Core bench

The quantizer core's own configuration (signoff/quantizer_core.toml) runs the same bisection on the two drawn cells alone (`python3 benches/thresholds.py core`), so signoff can judge the threshold row on the extracted ladder and comparators. The bench stands in for the cells around them:

| input | stand-in |
|---|---|
| P1, P1B, P2D, P2DB, LATCH | trapezoids with the 50% crossings and 10-90% edges that clkgen gives in test mode at the corner (clock_phases, period 14), each through 200 ohm |
| VBP | the bias cell's level below VDD at the corner (0.5075, 0.5651 and 0.4380 V at tt, ss_cold and ff_hot), through its 4.2 kohm output resistance, with 500 fF to VDD for the gates on the line |
| QP, QN | VCM through 50 ohm, since the test switches keep OTA2 off C0 |
| VREFP, VREFN, VCM, TEST, INP, INN | the bench's levels through 50 ohm |

On the schematic of grid 60, 53, 91, 125, 7 + 7 (commit 9b883ec) at tt, the two benches agree within 0.6 mV at the pins, which is two steps of the bisection, and the core bench takes half the CPU time:

| threshold, pin mV | thresholds (models configuration) | core bench |
|---|---|---|
| D0, D7 | -264.11, +264.11 | -264.70, +264.70 |
| D1, D6 | -188.23, +188.23 | -188.53, +188.82 |
| D2, D5 | -112.35, +112.35 | -112.65, +112.65 |
| D3, D4 | -36.18, +36.18 | -36.18, +36.48 |
| worst error at the input | 3.223 mV | 4.395 mV |
| CPU | 442.8 s | 210.5 s |

`-D netlists=xschem --schematic` runs the core bench on the schematics with their wire loads.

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

## Decision timing

dwa_timing bisects the thresholds as the thresholds bench does (eight rounds, ±20 mV at the pins), then runs two cycles for each comparator, its threshold plus and minus a pin step of 2 mV over the node gain, so the comparator sees 2 mV across its inputs through the ladder's source impedance and with its neighbours' kick. The bench reads the voltage across each comparator's inputs 50 ps before the latch edge and fails unless every overdrive lies within 20% of 2 mV. The decision delay is read from the latch edge (P1E falling) to D crossing mid-supply, and the DWA's worst path from OpenSTA is added to it.
