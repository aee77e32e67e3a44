# OTA1 supply rejection lost at ss_cold and ff_hot

## Failure

After OTA1's tail went from 120 to 160 uA (for int1_settling at ss_cold) and the bias references moved to the OTA sources' and sinks' own drain voltages (for the output common mode), the worst of the eight mismatch samples of ota1_psrr fell to 51.21 dB at ss_cold (sample 3) and 53.75 dB at ff_hot (sample 4) in the whole-period runs of `make psrr-full` on commit 2da84b3, against 55 dB. The CI of commit e61ce5d had read 58.4 and 62.3 dB there. At tt the CI run of commit 8ecff23 read 56.72 dB (sample 5).

## Cause

Not traced. Both changes touch the supply path of OTA1 (the tail mirror and the bias lines that now follow drain voltages), and adding devices redraws every mismatch sample, so the two designs cannot be compared sample by sample.

## Fix

None yet. The row stands in signoff/pending with these figures.
