# Outer comparators remember the previous decision with the drawn ladder

## Failure

With the grid solved for the drawn wiring (56, 84, 163, 234, 8 + 8), the thresholds bench stops at its memory check on D0: probed 1 mV below its estimate right after a cycle at +0.28 V, D0 still decides high. This happens on the schematic with the drawn wiring at ss_cold, in the models configuration (`signoff sim signoff/texladq.toml thresholds --corner ss_cold --samples 0`) and in the core bench alike, and on the extracted core at tt. The extracted core fails it at tt, ss_cold and ff_hot, and the extracted tt run also kept D1 high at 1 mV below its estimate after the same far cycle. The check passes on the schematic at tt, and at ff_hot on the extracted ladder with the schematic comparators.

## Cause

A transient of the memory deck at ss_cold with the ladder nodes saved (schematic, grid 56, 80, 162, 231, 8 + 8) shows that the ladder carries nothing from one cycle to the next: at the end of the reset every node and both plates read the same to 0.01 mV in every cycle. Just before the latch edge the difference TNP3 - TNN3 at comparator 0 read -0.19 mV for the probe above the estimate after a cycle at -0.28 V, and -0.70 mV for the probe below it after a cycle at +0.28 V, and the comparator decided high both times. After a high decision the comparator therefore still decides high at least 0.25 mV below the level where it decides after a low one. The only state that survives the reset inside the comparator is its SR latch. The likely path is the NAND inputs, which load the set and reset drivers differently with the stored state, and through them OP and OM while the latch regenerates, but no run has isolated it yet.

That the extracted ladder with schematic comparators passes at ff_hot, where the extracted core fails, puts the larger part of the memory in the drawn comparator, which also carries a systematic offset of about 2.4 mV at its input at ff_hot (doc/quantizer.md, Core bench). Its INP couples 1.74 fF to LATCHB, and INN less than 0.8 fF. The memory is not new, but the drawn wiring lowers the gain from the pins to node 3 from 0.396 to 0.244, so the bench's 1 mV probe at the pins is 0.24 mV at the comparator in place of 0.40 mV.

## Fix

Not made yet. The comparator has to forget its previous decision to well under 0.24 mV at its inputs at every corner, for example by isolating the SR latch from OP and OM, or the ladder nodes need a higher gain (less wiring to fixed nets and along the chain). The probe step stays at 1 mV.
