# Quantizer

The quantizer is a capacitive ladder with eight StrongARM comparators. Four chains (positive and negative thresholds, P and N sides) each run from an input plate through C0, C1, C2, C3 to a split C4, and comparator j compares node j of the P chain with node j of the N chain, so all eight share a zero threshold. In phase 1 the input plates follow OTA2's output (QP, QN) and the reference half of C4 on one chain of each pair falls from VREFP to VREFN, which sets the thresholds at ±1/8, ±3/8, ±5/8 and ±7/8 of 0.6 V referred to the modulator input. The comparators fire on the rising edge of LATCH, and P2D resets every node to VREFN (0.3 V) and the input plates to VCM after every comparator has decided.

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

qladder brings out the sixteen ladder nodes as TPP0..3, TPN0..3 (positive pair) and TNP0..3, TNN0..3 (negative pair). D(4+j) comes from TPPj against TPNj and D(3-j) from TNPj against TNNj.

## Ladder

The unit is a cap_cmim of 2.656 um square (11 fF), and each chain uses 60, 51, 82, 113 and 7 + 7 units (C0 = 660 fF). The schematic draws each ratio capacitor as one square of the same capacitance, so its mismatch follows the area of all its units (doc/notes/ladder-unit-mismatch.md). The ratios are solved for a node shunt of 4.5% of C0, which is the load the ladder carries at the decision, when the input pairs of the comparators already decided sit in triode (doc/notes/ladder_grid.md). Every bottom plate faces the input side of its capacitor, and C4 turns its bottom plate to the driven end.

| device | size | reason |
|---|---|---|
| node reset, 16 nmos | 3u/0.13u | 1 kohm at 0.3 V at ss_cold, 2.2 pF node settles in 7 time constants of P2D |
| plate reset, 2 TG | 24u + 48u | 1.4 kohm at VCM at ss_cold against both C0 of a side |
| plate select, 2 TG on P1 | 8u + 16u | 4 kohm at ss_cold |
| test select, 4 TG | 8u + 16u | static, 4 kohm at ss_cold |
| reference half of C4, 2 pmos to VREFP and 2 nmos to VREFN | 1u/0.13u | 77 fF in 0.3 ns |
| TEST inverter | 1u, 0.5u | static |

## Comparator

strongarm has a PMOS input pair (4u/0.5u, 2 um2 for a pair sigma of 2.2 mV from the kit's mismatch model), cross-coupled PMOS (2u/0.13u) and NMOS (1u/0.25u) latches, output reset on LATCH low, two skewed inverters that ignore the losing output's bump, a NAND SR latch and an output inverter. A local inverter makes the active-low clock. The pins are VDD, VSS, INP, INN, LATCH and D, and D is high when INP is above INN.

## Figures

All figures are from the schematic netlists (build/xschem), from `signoff sim signoff/texladq.toml BENCH --corner CORNER`. The thresholds and dwa_timing benches run the quantizer's cells behind clkgen.

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| worst threshold error, input-referred | 9.67 mV | 26.66 mV | 7.32 mV | thresholds |
| latch edge (P1E falling) to D at 2 mV, worst of eight | 0.771 ns | 1.335 ns | 0.567 ns | dwa_timing |
| decision delay at 2 mV, LATCH rising to D | 0.668 ns | 1.193 ns | 0.496 ns | comparator_delay |
| comparator power, one comparator | 2.59 uW | 1.74 uW | 3.79 uW | comparator_delay |

The thresholds at the pins, in mV, are:

| threshold | ideal | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| D0, D7 | -/+262.5 | -/+267.33 | -/+275.83 | -259.13, +258.84 |
| D1, D6 | -/+187.5 | -/+191.75 | -/+200.83 | -/+184.13 |
| D2, D5 | -/+112.5 | -/+115.58 | -121.73, +121.44 | -/+110.01 |
| D3, D4 | -/+37.5 | -39.11, +38.82 | -/+39.40 | -36.77, +36.48 |

| cell | transistors |
|---|---|
| strongarm | 25 |
| qladder | 38 |
| quantizer | 238 |

## Test mode

With TEST high the input plates take INP and INN, and the thresholds appear at the pins at half their loop value. The thresholds bench bisects each of them in eight rounds of one warm-up cycle and eight cycles, cycle k holding the guess for threshold k, and then checks that no cycle remembers the one before: each threshold is probed 1 mV above and below its estimate, each probe following a cycle at the far opposite input (±0.28 V). Each run is one transient of 9 or 33 clock periods.

clkgen makes every phase from CLK (25.6 MHz, 50 ohm, 100 ps edges), with RSTN and TEST held high, and its outputs carry the clock loads of the rest of the modulator. The decisions are read 10 ns after each falling CLK edge, where LATCH must have risen exactly once, and the input for the next cycle changes at that moment. OTA2 in reset is represented by 2 kohm and 210 fF to VCM on QP and QN, and each D output drives 5 fF.

The transient uses a print step of 1 ns and a maximum step of 2 ns. Below that the decisions of a bisection round do not change, and above it the step count no longer falls, because the time steps are spent at the clock edges and in the comparator decisions (about 130 steps in the 2 ns after each rising CLK edge and 225 in the 6 ns after the latch edge).

| transient settings | time points a period | CPU a period, tt |
|---|---|---|
| print 20 ps, maximum 200 ps | 534 | 6.0 s |
| print 1 ns, maximum 1 ns | 411 | 4.8 s |
| print 1 ns, maximum 2 ns | 398 | 4.4 s |
| print 2 ns, maximum 5 ns | 394 | 5.3 s |

The rows are from the last round of the tt run (nine periods), rerun alone with each setting. The last two ran side by side on a shared machine, so their CPU times carry some contention.
