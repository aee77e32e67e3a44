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

### Drawn comparator

The drawn cell (doc/layout.md) is simulated from its merged extraction in both configurations. Its systematic offset comes from the relative mismatch of its wiring and is a fraction of the mismatch sigma. The mismatch sigma of the drawn cell is not read, because comparator_offset moves named schematic devices and runs the nominal copy alone on an extracted netlist.

| figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| LATCH to D at 2 mV from 50 ohm, merged extraction | 1.921 ns | 1.112 ns | 0.774 ns |
| the same, Magic's flat extraction | 1.962 ns | 1.137 ns | 0.791 ns |
| power of one comparator | 14.4 uW | 18.1 uW | 22.1 uW |
| systematic offset at the comparator input, flat extraction | -0.085 mV | -0.183 mV | -0.325 mV |

The delays are from `signoff sim signoff/texladq.toml comparator_delay --corner CORNER` with the drawn cell, the offsets from comparator_offset on Magic's flat extraction before the merged netlist was listed. The merged netlist decides sooner because its joined loads lack the end resistance of eighteen segment ends (doc/notes/pex-finger-merge.md). The row comparator_delay holds the merged figure to 2.0 ns at every corner, so that the comparator driven from the ladder keeps the 2.5 ns of the timing plan at ss_cold.

## Figures

All figures are from the whole CI run of commit 353d990 on a clean clone, with the ladder and the comparators from their merged extraction and the rest of each bench from its schematics.

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| worst threshold error at the input, quantizer behind clkgen, INT2 and bias | 7.324 mV | 9.082 mV | 11.426 mV | thresholds |
| worst of 8 mismatch samples at tt | 36.035 mV (sample 4) | | | thresholds |
| worst threshold error at the input, the drawn core alone | 5.566 mV | 7.910 mV | 15.527 mV | thresholds (core) |
| latch edge to DWA output valid at 2 mV through the ladder | 1.747 ns | 2.956 ns | 1.206 ns | dwa_timing |
| LATCH to D at 2 mV from 50 ohm | 1.112 ns | 1.921 ns | 0.774 ns | comparator_delay |

The eight samples read 17.87, 25.49, 19.63, 36.04, 27.25, 10.25, 23.73 and 29.59 mV (samples 1 to 8). At ss_cold the comparator driven from the ladder decides in 2.269 ns, within its 2.5 ns, and P2D rises 0.68 ns after the DWA output is valid (design run `signoff sim signoff/texladq.toml dwa_timing --corner ss_cold` on the same netlists). Every run passed the memory check. The resolution of every threshold run is 0.59 mV at the input.

## Test mode

With TEST high the input plates take INP and INN, and the thresholds appear at the pins at half their loop value. The thresholds bench bisects each of them in eight rounds of one warm-up cycle and eight cycles, cycle k holding the guess for threshold k, and then checks that no cycle remembers the one before: each threshold is probed 1 mV above and below its estimate, each probe following a cycle at the far opposite input (±0.28 V). Each run is one transient of 9 or 33 clock periods.

clkgen makes every phase from CLK (25.6 MHz, 50 ohm, 100 ps edges), with RSTN and TEST held high, and its outputs carry the clock loads of the rest of the modulator. INT2, held in reset by test mode, drives QP and QN, and the bias cell takes 20 uA from the bench. INT1 is not in the deck, and its output in reset is stood in for by VCM through 50 ohm on X1P and X1N. The clock loads of benches/clock_loads.inc include INT2's switches, which the deck now also carries. The decisions are read 10 ns after each falling CLK edge, where LATCH must have risen exactly once, and the input for the next cycle changes at that moment. Each D output drives 5 fF.

The deck sets KLU, because the extracted comparators' wiring makes the default solver spend most of a round factoring (doc/notes/whole-circuit-solver.md). The transient uses a print step of 1 ns and a maximum step of 2 ns. Below that the decisions of a bisection round do not change, and above it the step count no longer falls, because the time steps are spent at the clock edges and in the comparator decisions.

## Core bench

The quantizer core's own configuration (signoff/quantizer_core.toml) runs the same bisection on the two drawn cells alone (`python3 benches/thresholds.py core`), so signoff can judge the threshold row on the extracted ladder and comparators. The bench stands in for the cells around them:

| input | stand-in |
|---|---|
| P1, P1B, P2D, P2DB, LATCH | trapezoids with the 50% crossings and 10-90% edges that clkgen gives in test mode at the corner (clock_phases, period 14), each through 200 ohm |
| VBP | the bias cell's level below VDD at the corner (0.5075, 0.5651 and 0.4380 V at tt, ss_cold and ff_hot), through its 4.2 kohm output resistance, with 500 fF to VDD for the gates on the line |
| QP, QN | VCM through 50 ohm, since the test switches keep OTA2 off C0 |
| VREFP, VREFN, VCM, TEST, INP, INN | the bench's levels through 50 ohm |

The figures of earlier grids and of the first drawings are in doc/notes/quantizer-earlier-runs.md.

## Decision timing

dwa_timing bisects the thresholds as the thresholds bench does (eight rounds, ±20 mV at the pins), then runs two cycles for each comparator, its threshold plus and minus a pin step of 2 mV over the node gain, so the comparator sees 2 mV across its inputs through the ladder's source impedance and with its neighbours' kick. The bench reads the voltage across each comparator's inputs 50 ps before the latch edge and fails unless every overdrive lies within 20% of 2 mV. The decision delay is read from the latch edge (P1E falling) to D crossing mid-supply, and the DWA's worst path from OpenSTA is added to it.
