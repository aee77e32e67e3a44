# OTA2 output stage short of headroom at 1.08 V

## Failure

At 1.08 V OTA2's DC gain falls by far more than 6 dB between zero swing and ±0.21 V a side (ota_swing, ota2_drop_db 12.01 dB at ss, -40 C and 17.45 dB at ss, 85 C).

## Cause

The loss is all on the side whose output rises. With the CMFB gate held at its balanced value and one output moved at a time, the output resistance at ss, 85 C, 1.08 V is 189 kohm at 0.60 V, 176 kohm at 0.39 V and 15 kohm at 0.81 V, so the NMOS cascode and sink hold the low end and the PMOS stack does not hold the high end.

At 0.81 V the PMOS source and cascode share 0.27 V. The source's gate is VBP, so its overdrive is that of the bias cell's 20u/1u unit (0.16 V at ss, 85 C) whatever its width. A unit's output resistance at ss, 85 C, 1.08 V falls from 196 kohm at 0.26 V across it to 86 kohm at 0.20 V and 37 kohm at 0.16 V, so the source alone needs about 0.22 V, and the cascode needs at least 4kT/q (0.12 V at 85 C) more. With VBPC from the bias cell the sources sit at 0.26 V and the cascode reaches its saturation voltage at an output of about 0.64 V.

## Fix

No fix is in place. Changing only the PMOS cascode cannot help, because the sum of the two knees is already above 0.27 V. A narrower cascode on VBPC raises the fold node and pushes the sources into triode. Gate voltages for the cascodes made inside OTA2 from a 5 uA branch put the sources at about 0.2 V. That brought the drop at ss, -40 C from 12.7 to 3.5 dB but left 10.8 dB at 85 C. The sources then carried less current, so the CMFB lowered the tail and the input transconductance fell by a fifth, with the zero-swing gain about 5 dB lower. It was not kept.

Holding the swing at 85 C needs PMOS sources with a lower overdrive. At the same current that means a wider and longer source with a gate line of its own, fed by an accurate unit, which costs a further 20 uA and adds capacitance at the fold nodes. It can also be met by a lower swing budget for q or a bias cell whose PMOS unit runs at a lower current density. Both lie outside OTA2.
