# int1_loop's pulsed start-up without a starting point at ss_cold

## Failure

In the whole CI run of commit 343ad57, int1_loop stopped at ss_cold: its transient with bench-driven phases (the third configuration's state) ended on "Transient op failed, timestep too small" with "trouble with node ibias" at the first time point, so int1_pm_dm and int1_pm_cm had no value there. The same deck had run at every corner while the loop benches carried the ladder's schematic with its estimated wire loads.

## Cause

The loop benches now carry the ladder's merged extraction as OTA2's load. With its wiring capacitors, the default sparse solver found no operating point for the pulsed deck at ss_cold, neither directly nor with more gmin and source steps (gminsteps and srcsteps of 100, itl1 of 500, all tried on a copy of the deck).

## Fix

The clocked transients of loop_pm.py set KLU, which finds the starting point of the same deck. The AC decks that follow keep the default solver. With KLU at all three corners (`signoff sim signoff/texladq.toml int1_loop int2_loop --corner tt,ss_cold,ff_hot`), int2_loop reads the same worst margins as that CI run with the default solver (87.42 and 63.95 degrees), and int1_loop reads a worst DM margin of 72.03, 79.62 and 71.31 degrees at tt, ss_cold and ff_hot, against 72.0, 79.7 and 71.3 degrees on the ladder's schematic in the CI run of commit 042edd7.
