# OTA2 output common mode below VCM

## Failure

With the CMFB reference held at the sinks' drain voltage (amp-cm-reference.md), OTA2's output common mode still sat 18 mV below VCM at ss, -40 C, 1.08 V and 28 mV below it at ss, 85 C, 1.08 V at the end of phase 2 (ota_swing, ota2_loop_cm_v 0.5822 and 0.5718 V), and 52 mV below it in int2_loop's transient at ff_hot (0.548 V).

## Cause

Three errors add, and the CMFB turns each into an output offset.

- The tail was drawn as 48u in ten fingers of 4.8u, while the VBN unit is a single 4u finger. At VBN it carried 258 uA instead of 240 uA (ss, -40 C), and the 18 uA excess left the folds, which the sinks then had to give back at a gate voltage below VBN.
- The tail's drain is the input pair's source, about 0.15 V at ss, -40 C and 0.30 V at ff, 85 C, while VBN is defined at the sinks' 0.15 to 0.19 V. With the kit's low Early voltage the tail ran up to 8% above its units at ff, 85 C.
- Charge injected by the CMFB switches is removed only by the refresh capacitor, so it leaves a fixed voltage on the sensing capacitors. At ff_hot, with the earlier 96 fF refresh capacitor, it moved the output common mode down by a further 12 mV.

With the sinks on CMC, the gate had to absorb each static current error alone. A sink of 40 uA has a third of the tail's transconductance, and the tail's error is a share of three times the sink current, so the output moved by three to four times more than the current error alone would suggest.

## Fix

The CMFB now drives the tail, drawn as two halves of six unit fingers each, and the sinks sit at VBN. A static current error then moves the output common mode by roughly its fractional size over the tail's gm/Id. A cascode on VBNC (60u/0.6u) holds the halves near the sinks' drain voltage whatever the input common mode. The refresh capacitor went from 8 to 12 um a side, which brings the injected error down in proportion. The two halves are the only devices on CMC, so the loop benches' probe breaks the common-mode loop at both gates.

A DC run with the outputs forced to the loop's common mode gives the CMC offset needed for zero common-mode output current, which is the static part of the output error. It is -1.4 mV without the cascode and +7.3 mV with it at ss, -40 C, 1.08 V, and -9.3 and -1.1 mV at ff, 85 C, 1.32 V. The switches' share is what remains of the transient's error.

In single runs of the schematic with the cascode at L = 0.5u (commit 6b67b08), ota_swing read an output common mode at the end of phase 2 of 0.6061 and 0.6053 V at ss_cold (-40 and 85 C), 0.5957 and 0.5925 V at ff_hot and 0.5995 V at tt, -40 C, all at 1.08 V. int2_loop's transient read 0.598, 0.606 and 0.592 V at the end of phase 2 at tt, ss_cold and ff_hot (0.593, 0.607 and 0.589 V at the end of phase 1). The cascode then went to L = 0.6u (ota2-start-up-singular.md), which moves the static error by +0.3 to +1.7 mV.
