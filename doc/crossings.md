# Crossings

Each block's shortest bench runs once, outside CI, where the supply, temperature and passive ranges cross: clock_phases for clkgen, comparator_delay for the comparator, int1_settle for OTA1, the bias, the DAC units and INT1's switches, and int2_loop for OTA2 and INT2. `make crossings` runs all of them through crossings/texladq_crossings.toml, which adds the corners ss_bcs (ss, 1.08 V, -40 C, bcs passives) and ff_wcs (ff, 1.32 V, 85 C, wcs passives) to the project's configuration. CI runs signoff/*.toml only, so it does not run these. Figures are from the schematic, in single runs of `signoff sim`.

| case | bench | result | row |
|---|---|---|---|
| ss, 85 C, 1.08 V, wcs | clock_phases | P2D 4.298 ns after the latch edge, window 15.30 ns, gaps 0.803 to 0.970 ns | p2d_delay_slow_hot, int1_window_slow_hot, phase_gap_max |
| ss, 85 C, 1.08 V, wcs | int1_settle | 9.125 ns, 0.0035% left at the end of phase 2 | int1_settling_slow_hot, int1_end_error_slow_hot |
| ff, -40 C, 1.32 V, bcs | clock_phases | gaps 0.321 to 0.430 ns, P2D 1.694 ns, early lead 0.330 ns | phase_gap_min |
| ss, -40 C, 1.08 V, bcs (ss_bcs) | int1_settle | 12.562 ns, 0.0111% left | |
| ss, -40 C, 1.08 V, bcs (ss_bcs) | clock_phases | P2D 3.220 ns, window 16.37 ns, gaps 0.755 to 0.905 ns, early lead 0.790 ns | |
| ff, 85 C, 1.32 V, wcs (ff_wcs) | int1_settle | 6.618 ns, 0.0004% left | |
| ss, 85 C, 1.08 V, wcs | comparator_delay | 1.227 ns at 2 mV (LATCH rising to D, 50 ohm drive), 7.35 uW a comparator | |
| ff, -40 C, 1.32 V, bcs | comparator_delay | 0.463 ns, 11.11 uW | |
| ff, 85 C, 1.32 V, wcs (ff_wcs) | clock_phases | P2D 2.412 ns, window 17.16 ns, gaps 0.358 to 0.514 ns, early lead 0.361 ns | |
| ff, 85 C, 1.08 V, bcs | clock_phases | P2D 2.819 ns, window 16.76 ns, gaps 0.478 to 0.679 ns, early lead 0.487 ns | |
| ss, -40 C, 1.32 V, wcs | clock_phases | P2D 2.293 ns, window 17.28 ns, gaps 0.486 to 0.587 ns, early lead 0.493 ns | |
| ff, 85 C, 1.08 V, bcs | comparator_delay | 0.771 ns, 8.30 uW | |
| ss, -40 C, 1.32 V, wcs | comparator_delay | 0.655 ns, 10.44 uW | |

Every case run so far holds its limits, apart from the early lead above 0.5 ns at the slow corners, which is pending at every corner. Not yet run on the circuit with the changed OTA1 and OTA2 CMFBs: int1_settle at ff, 85 C, 1.08 V, at ss, -40 C, 1.32 V and at ff, -40 C, 1.32 V, and int2_loop at every crossing; the int1_settle figures above are from the OTA1 before its CMC charge dummy.
