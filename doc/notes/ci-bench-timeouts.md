# Bench time-outs under CI's load

## Failure

In the whole CI run of commit 8ecff23 the quantizer core's thresholds bench did not finish within its 30-minute time-out at any of the three corners, so the row gave no value.

## Cause

CI runs both configurations side by side and signoff starts many runs at once, so up to 23 simulations shared the 8 cores and every run took about three times its CPU time in wall time. A thresholds run takes 7 to 9 minutes of CPU.

## Fix

The time-outs of thresholds, dwa_timing, dc_transfer and the core's thresholds bench are 100 minutes, and those of int1_loop, int2_loop and ota_swing 40 minutes. This was not run through a whole CI yet.

## One simulation a core

Two configurations side by side, and dc_transfer's five inputs side by side within one of signoff's runs, later put about 16 simulations on the 8 cores, which inflated every run's CPU by about 1.5 times and stretched modulator_sine to 70 minutes of wall time. signoff starts as many bench runs as the machine has cores and counts a command bench as one of them. CI therefore runs the configurations one after the other, and dc_transfer runs its five inputs one after the other, each from its own supply ramp, so no more ngspice runs are alive than cores. Its time-out is 150 minutes, more than three times the 45.8 minutes that its slowest corner took in the CI run of commit 343ad57. A time-out is a wall-clock safety and is kept at least twice the bench run's measured time at one simulation a core (README, CI time).
