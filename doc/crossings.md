# Crossings

Each block's shortest bench runs once, outside CI, where the supply, temperature and passive ranges cross: clock_phases for clkgen, int1_settle for OTA1, the bias, the DAC units and INT1's switches, and int2_loop for OTA2 and INT2. `make crossings` runs all of them through crossings/texladq_crossings.toml, which adds the corners ss_bcs (ss, 1.08 V, -40 C, bcs passives) and ff_wcs (ff, 1.32 V, 85 C, wcs passives) to the project's configuration. CI runs signoff/*.toml only, so it does not run these. Figures are from the schematic, in single runs of `signoff sim`.

| case | bench | result | row |
|---|---|---|---|
| ss, 85 C, 1.08 V, wcs | clock_phases | P2D 4.298 ns after the latch edge, window 15.30 ns, gaps 0.803 to 0.970 ns | p2d_delay_slow_hot, int1_window_slow_hot, phase_gap_max |
| ss, 85 C, 1.08 V, wcs | int1_settle | 9.125 ns, 0.0035% left at the end of phase 2 | int1_settling_slow_hot, int1_end_error_slow_hot |
| ff, -40 C, 1.32 V, bcs | clock_phases | gaps 0.321 to 0.430 ns, P2D 1.694 ns, early lead 0.330 ns | phase_gap_min |
