# int1_loop's pulsed start-up without a starting point at ss_cold

## Failure

In the whole CI run of commit 343ad57, int1_loop stopped at ss_cold: its transient with bench-driven phases (the third configuration's state) ended on "Transient op failed, timestep too small" with "trouble with node ibias" at the first time point, so int1_pm_dm and int1_pm_cm had no value there. The same deck had run at every corner while the loop benches carried the ladder's schematic with its estimated wire loads.

## Cause

The loop benches now carry the ladder's merged extraction as OTA2's load. With its wiring capacitors, the default sparse solver found no operating point for the pulsed deck at ss_cold, neither directly nor with more gmin and source steps (gminsteps and srcsteps of 100, itl1 of 500, all tried on a copy of the deck).

## Fix

The clocked transients of loop_pm.py set KLU, which finds the starting point of the same deck. The AC decks that follow keep the default solver. With KLU at all three corners (`signoff sim signoff/texladq.toml int1_loop int2_loop --corner tt,ss_cold,ff_hot`), int2_loop reads the same worst margins as that CI run with the default solver (87.42 and 63.95 degrees), and int1_loop reads a worst DM margin of 72.03, 79.62 and 71.31 degrees at tt, ss_cold and ff_hot, against 72.0, 79.7 and 71.3 degrees on the ladder's schematic in the CI run of commit 042edd7.

KLU in every clocked transient of loop_pm.py, which ota_swing shares, then failed in the next CI run (commit 353d990) at ff, -40 C, 1.08 V: the clkgen-driven deck of ota_swing found no starting point there ("singular matrix" at a ladder switch's gate, then "timestep too small"), where the default solver had run in the CI run of commit 343ad57. Each deck therefore keeps the solver that starts it at every point: the clkgen-driven transient the default solver, which ran at every point of int1_loop, int2_loop and ota_swing in the CI run of commit 343ad57, and the pulsed transient of int1_loop KLU. After that change, int1_loop at tt, ss_cold and ff_hot and ota_swing at ff_hot, 1.08 V, -40 and 85 C ran through and read the figures of those CI runs (int1_pm_dm 72.03, 79.62 and 71.31 degrees; ota1_loop_cm 0.6100 V). A whole CI run of this change was not made.
