# ota1_psrr stops on a time step at one mismatch sample

## Failure

In the CI run of commit de9db9c, ss_cold sample 4 of ota1_psrr stopped with "timestep too small" at 1.824 us (time step 1.25e-21 s, trouble with node "ibias"), so the row had no figure at ss_cold. A rerun of the same sample stops at the same instant.

## What was tried

On that sample, a 1 pF pad load (cparasitic) on IBIAS and gmin=1e-13 both stop at the same instant. A maximum step of 0.25 ns in place of 1 ns runs through and reads 59.14 dB, at about 1.5 times the CPU. The same 0.25 ns step on sample 3, which runs at 1 ns, reads 50.75 dB against 50.79 dB. The pad load moved sample 3 by 0.02 dB and is not kept.

## Fix

ota1_psrr is now a command bench (`python3 benches/ota1_psrr.py run`) that builds its deck from benches/ota1_psrr.sp with the corner's header and cells, in the same order as the deck bench, so every sample draws the same mismatch as before (sample 3 at ss_cold reads 50.79 dB in both). A run that stops on "timestep too small" is repeated once at a 0.25 ns maximum step (texladq.ngspice.run_refined, with tests), and the bench prints the step it used as maximum_step_ns. In `signoff sim signoff/texladq.toml ota1_psrr --corner ss_cold --samples 4` the four samples read 54.25, 56.28, 50.79 and 59.14 dB, the last at 0.25 ns.
