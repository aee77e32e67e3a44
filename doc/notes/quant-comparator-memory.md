# Outer comparators remember the previous decision with the drawn ladder

## Failure

With the grid solved for the drawn wiring (56, 84, 163, 234, 8 + 8), the thresholds bench stops at its memory check on D0: probed 1 mV below its estimate right after a cycle at +0.28 V, D0 still decides high. This happens on the schematic with the drawn wiring at ss_cold, in the models configuration (`signoff sim signoff/texladq.toml thresholds --corner ss_cold --samples 0`) and in the core bench alike, and on the extracted core at tt. The extracted core fails it at tt, ss_cold and ff_hot, and the extracted tt run also kept D1 high at 1 mV below its estimate after the same far cycle. The check passes on the schematic at tt, and at ff_hot on the extracted ladder with the schematic comparators.

A transient of the memory deck at ss_cold with the ladder nodes saved showed that the ladder carries nothing from one cycle to the next, so the memory is in the comparator. The drawn wiring lowers the gain from the pins to node 3 from 0.396 to 0.244, so the bench's 1 mV probe at the pins is 0.24 mV at the comparator in place of 0.40 mV.

## Cause

The StrongARM latch did not reset the drains of its input pair. In reset OP and OM are pulled to VSS, and XP and XM discharge through MXP and MXM only until those pmos reach weak inversion, so both are left floating near 0.45 V (ss_cold) on a decay that still holds the last decision. A deck of one schematic comparator driven through 50 ohm, with LATCH as clkgen gives it at ss_cold and each input held from P1 to P2D as the ladder holds it, reads at the next latch edge:

| after | XP | XM | TAIL | OP, OM | SB, RB |
|---|---|---|---|---|---|
| a high decision (+68 mV) | 450.2 mV | 448.2 mV | 617.8 mV | 0.37 mV | VDD |
| a low decision (-68 mV) | 448.2 mV | 450.2 mV | 617.8 mV | 0.37 mV | VDD |

Only XP and XM differ, and by the sign of the last decision: the higher one gives its cross-coupled pmos more drive, so the latch leans the way it last went. TAIL, the outputs and the SR latch's drivers carry nothing. Bisected in the same deck, the comparator's threshold after a high decision lies 0.23 mV below its threshold after a low one (0.115 mV each way), and 3.36 mV when the far input stays on the comparator for 10 ns after the latch edge.

## Fix

A pmos equaliser (MEQ, 4u/0.13u) joins XP and XM while LATCH is low. It works in weak inversion at the level of XP and XM, as do the cross-coupled pmos that leave them there, and so tracks them over the corners. Its gate is LATCH, not LATCHB, so it is off before the tail turns on. An nmos equaliser on LATCHB works as well but its XP and XM have to be wired down to the nmos row, and each placement tried moved the drawn comparator's systematic offset. A reset of XP and XM to VSS cost 0.16 ns of decision delay at ss_cold.

| run, one schematic comparator at ss_cold | memory (threshold after low minus after high) | decision delay |
|---|---|---|
| without the equaliser | 0.230 mV | 1.2205 ns |
| with MEQ | 0.004 mV (the bisection step) | 1.2301 ns |

The equaliser also holds at ff, -40 C, 1.32 V and at ss, 85 C, 1.08 V (0.004 mV). The drawn MEQ sits on the axis of the pmos row (doc/layout.md).

With MEQ, the thresholds bench on the schematic at ss_cold passes its memory check and reads a worst error of 8.496 mV (`signoff sim signoff/texladq.toml thresholds --corner ss_cold --samples 0`). comparator_delay reads 1.2301 ns at ss_cold (7.39 uW) and 0.7299 ns at tt (9.40 uW).

## Second memory in the extracted comparator

The extracted comparator keeps a second memory, which the equaliser does not touch. In the same one-comparator deck its threshold moves by 1.14 mV at ss_cold (0.16 mV at tt) between a high and a low previous decision, and the extracted core at tt still fails the memory check on D0 (`signoff sim signoff/quantizer_core.toml thresholds --corner tt`). The extraction with no coupling capacitors, or with only its capacitance to VDD and VSS, has no memory (0.004 mV), so the memory comes from the wiring between signal nets. No single group of couplings carries it:

| couplings kept in the extraction, besides those to VDD and VSS, at ss_cold | memory |
|---|---|
| none | 0.004 mV |
| to the SR latch's state (Q, QB, D) only | -0.11 mV |
| among the latch's nets (OP, OM, XP, XM, TAIL, SB, RB, LATCH, LATCHB) only | 0.14 mV |
| among the preamplifier's nets (AP, AM, the load segments, PTAIL, INP, INN, VBP) only | 0.13 mV |
| between those two groups only | 0.004 mV |
| all but those to the SR latch's state | 0.61 mV |
| all but the 10.8 fF between AP and AM | 0.85 mV |
| all | 1.14 mV |

The preamplifier settles with a time constant of 5.8 ns in the extraction against 2.0 ns on the schematic at ss_cold, largely because of the coupling between the neighbouring AP and AM columns, so AP and AM still hold 0.7 to 1.5 mV of the far cycle at the next latch edge. Columns drawn apart (3.2 fF between AP and AM) still left 1.12 mV and moved the systematic offset to -3.1 mV, and a reset of TAIL to VSS raised the memory to 1.61 mV, so neither is in the design. The drawn comparator's systematic offset moves by more than 1 mV with the places of its Metal4 columns (by more than 8 mV for an equaliser in the nmos row on the axis), so each layout change has to be checked on the extraction for offset and memory together. The probe step stays at 1 mV.

## Faster preamplifier

The preamplifier now runs on 10 uA (MPT 10u/1u, half the bias diode) into 52 kohm loads (rppd 0.5u x 100u) in place of 5 uA into 88 kohm. The drawn AP and AM keep about 31 fF each (10.0 fF between them), so the settling time constant scales with the load resistance (0.59 of its earlier value by that estimate), while the larger current holds most of the gain (gm/Id near 17 against 22). Loads of 0.5u x 85u (44 kohm) were tried first. They cleared the memory at tt as well, but the input pair at 5 uA a side leaves weak inversion and the gain fell to 3.9 at tt (3.3 at ff_hot).

| one comparator, memory at its input | ss_cold | tt | mean threshold, ss_cold | mean threshold, tt |
|---|---|---|---|---|
| schematic, 5 uA into 88 kohm | 0.004 mV | | | |
| extracted, 5 uA into 88 kohm | 1.14 mV | 0.16 mV | -0.17 mV | |
| schematic, 10 uA into 52 kohm | 0.004 mV | 0.004 mV | 0.000 mV | 0.000 mV |
| extracted, 10 uA into 44 kohm | 0.79 mV | 0.000 mV | +0.06 mV | -1.08 mV |
| extracted, 10 uA into 52 kohm | 1.05 mV | 0.031 mV | +0.27 mV | -0.47 mV |

The memory is the threshold after a low decision minus the threshold after a high one, bisected to 0.004 mV in the deck of one comparator described above. The gain by DC analysis and the comparator_delay figures are:

| preamplifier | gain tt | gain ss_cold | gain ff_hot | delay ss_cold | delay tt | power tt, one comparator |
|---|---|---|---|---|---|---|
| 5 uA into 88 kohm | 4.81 | 5.91 | 4.04 | 1.2301 ns | 0.7299 ns | 9.40 uW |
| 10 uA into 44 kohm | 3.87 | 4.66 | 3.28 | 1.2692 ns | 0.7569 ns | 16.27 uW |
| 10 uA into 52 kohm | 4.49 | 5.42 | 3.82 | 1.3229 ns | 0.7842 ns | 16.18 uW |

With the 52 kohm loads, the drawn cell passes DRC and LVS, comparator_offset reads 1.949 mV at tt (1.938 mV before) and the schematic thresholds at ss_cold pass the memory check with a worst error of 8.496 mV. On the extracted core at tt (`signoff sim signoff/quantizer_core.toml thresholds --corner tt`) the memory check passes and the worst error reads 18.457 mV. The 44 kohm variant passed the same run with a worst error of 21.387 mV.

At ss_cold the extracted comparator still remembers about 1 mV, and 0.50 mV at ss, 85 C, 1.08 V, while at ff_hot and at ff, -40 C, 1.32 V it remembers nothing within the bisection step (0.016 mV at most). The systematic offset reads -2.41 mV at ff_hot. At the next latch edge the difference between AP and AM changes by only 0.04 mV between a high and a low previous decision, so the preamplifier carries almost nothing over. What differs is TAIL, which floats in reset and rests 6.3 mV higher after a low decision than after a high one (4 mV with the 44 kohm loads). In the two layouts the memory grows with that difference, so the coupling into TAIL and from the SR latch's state is the next place to look.

In the CI run of commit 042edd7 the extracted core reads 18.457 mV at tt and 57.129 mV at ff_hot, and stops at the memory check on D0 at ss_cold.

## Next candidate: TAIL held at VDD in reset

A pmos of 1u/0.13u from TAIL to VDD, gated by LATCH, was added by hand to the extracted strongarm netlist (so without wiring of its own) and run in the same one-comparator deck. It holds TAIL at VDD while the comparator is in reset.

| corner | memory without | memory with | mean threshold without | mean threshold with |
|---|---|---|---|---|
| ss_cold | 1.055 mV | 0.313 mV | +0.27 mV | +0.99 mV |
| ss, 85 C, 1.08 V | 0.500 mV | 0.074 mV | +0.24 mV | +1.66 mV |
| tt | 0.031 mV | -0.051 mV | -0.47 mV | +1.52 mV |
| ff_hot | -0.004 mV | -0.035 mV | -2.41 mV | +1.85 mV |

The memory at ss_cold falls by two thirds but stays above the 0.24 mV that the bench's probe makes at the comparator, and the systematic offset moves by up to 4 mV, so the device is not in the design. It has to be drawn and judged with the decision delay, the offset and the core bench before it can be.

## Cause at ss_cold and fix

The memory that the drawn comparator kept at ss_cold was not held on TAIL. The drawn cell decided in 4.5 to 4.9 ns at 2 mV, so a decision near the threshold was still open when LATCH fell, and the SR latch kept the previous code. Holding LATCH 3 ns longer took the memory from 1.07 to 0.016 mV with TAIL floating as before. The comparator was redrawn compactly (quant-comparator-layout.md) and decides in 1.92 ns at ss_cold on its merged extraction, well before LATCH falls after P2D, so no TAIL device was added. The core bench on the extracted core then passes its memory check at ss_cold (8.496 mV worst error), tt and ff_hot.
