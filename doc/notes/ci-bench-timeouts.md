# Bench time-outs under CI's load

## Failure

In the whole CI run of commit 8ecff23 the quantizer core's thresholds bench did not finish within its 30-minute time-out at any of the three corners, so the row gave no value.

## Cause

CI runs both configurations side by side and signoff starts many runs at once, so up to 23 simulations shared the 8 cores and every run took about three times its CPU time in wall time. A thresholds run takes 7 to 9 minutes of CPU.

## Fix

The time-outs of thresholds, dwa_timing, dc_transfer and the core's thresholds bench are 100 minutes, and those of int1_loop, int2_loop and ota_swing 40 minutes. This was not run through a whole CI yet.
