# OTA2's tail stack runs out of room at ss, -40 C

## Failure

int2_loop at ss, -40 C, 1.32 V with wcs passives (a crossing run, `signoff sim crossings/texladq_crossings.toml int2_loop --corner ss_cold --at vdd=1.32`) stops without a figure: the common-mode loop gain of the phase-1 configuration reads 0.93 at 1 kHz, below unity, so no margin can be read.

## Cause

An operating-point run of the same phase-1 deck puts the input pair's sources at 0.144 V. That leaves the tail cascode (MTAILC) 0.043 V and each tail half (MTAILP, MTAILN) 0.101 V against a saturation voltage of 0.171 V, so the stack under the input pair is in triode. At 1.08 V (ss_bcs) it is in triode as well (0.051 V, 0.111 V against 0.164 V, sources at 0.162 V) but still keeps a common-mode margin of 77.7 degrees. At 1.32 V OTA2 idles at 352 uA against 325 uA, and the larger current lowers the sources by a further 18 mV.

## Fix

Not made. The stack needs more room at cold, slow corners, for example a lower VBNC for the tail cascode or a cascode of lower saturation voltage. It stands in signoff/pending as int2_loop_ss_cold_high_supply, and the other figures are in doc/crossings.md.
