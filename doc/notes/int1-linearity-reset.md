# Incomplete reset in the INT1 linearity bench

## Failure

The first int1_linearity run at ss_cold left a fit residue of 1.04 mV rms (2.09 mV worst) and an HD2 of -73 dBc, against 29 uV at tt.

## Cause

Ci1's reset switch (2u/4u) is sized for start-up, and at ss_cold it does not empty Ci1 within one phase 1. Up to 5.6 mV of the previous cycle was left on x1, which carries the previous cycle's charge into the next one. RSTN also rose at the clock edge that starts phase 2, so the reset could overlap the transfer.

## Fix

The bench releases RSTN 3 ns before phase 2 and reads x1 just before phase 2 as well as at its end, and fits the difference. The residue fell to 78 uV rms at ss_cold, with HD2 -97.4 dBc and HD3 -108.0 dBc. The reset switch was left as it is, since the loop resets Ci1 only at start-up.
