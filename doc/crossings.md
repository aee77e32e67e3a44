# Crossings

Each block's shortest bench runs once, outside CI, where the supply, temperature and passive ranges cross: clock_phases for clkgen, comparator_delay for the comparator, int1_settle for OTA1, the bias, the DAC units and INT1's switches, and int2_loop for OTA2 and INT2. `make crossings` runs all of them through crossings/texladq_crossings.toml, which adds the corners ss_bcs (ss, 1.08 V, -40 C, bcs passives) and ff_wcs (ff, 1.32 V, 85 C, wcs passives) to the project's configuration. CI runs signoff/*.toml only, so it does not run these. Figures are from the schematic, in single runs of `signoff sim`.

| case | bench | result | row |
|---|---|---|---|
| ss, 85 C, 1.08 V, wcs | clock_phases | P2D 4.298 ns after the latch edge, window 15.30 ns, gaps 0.803 to 0.970 ns | p2d_delay_slow_hot, int1_window_slow_hot, phase_gap_max |
| ss, 85 C, 1.08 V, wcs | int1_settle | 9.09 ns (CI run of commit de9db9c) | int1_settling_slow_hot, int1_end_error_slow_hot |
| ff, -40 C, 1.32 V, bcs | clock_phases | gaps 0.321 to 0.430 ns, P2D 1.694 ns, early lead 0.330 ns | phase_gap_min |
| ss, -40 C, 1.08 V, bcs (ss_bcs) | clock_phases | P2D 3.220 ns, window 16.37 ns, gaps 0.755 to 0.905 ns, early lead 0.790 ns | |
| ff, 85 C, 1.32 V, wcs (ff_wcs) | clock_phases | P2D 2.412 ns, window 17.16 ns, gaps 0.358 to 0.514 ns, early lead 0.361 ns | |
| ff, 85 C, 1.08 V, bcs | clock_phases | P2D 2.819 ns, window 16.76 ns, gaps 0.478 to 0.679 ns, early lead 0.487 ns | |
| ss, -40 C, 1.32 V, wcs | clock_phases | P2D 2.293 ns, window 17.28 ns, gaps 0.486 to 0.587 ns, early lead 0.493 ns | |
| ss, 85 C, 1.08 V, wcs | comparator_delay | 1.227 ns at 2 mV (LATCH rising to D, 50 ohm drive), 7.35 uW a comparator | |
| ff, -40 C, 1.32 V, bcs | comparator_delay | 0.463 ns, 11.11 uW | |
| ff, 85 C, 1.08 V, bcs | comparator_delay | 0.771 ns, 8.30 uW | |
| ss, -40 C, 1.32 V, wcs | comparator_delay | 0.655 ns, 10.44 uW | |
| ff, 85 C, 1.08 V, bcs | int1_settle | 5.867 ns, 0.0109% left at the end of phase 2 | |
| ss, -40 C, 1.32 V, wcs | int1_settle | 5.711 ns, 0.0009% left | |
| ff, -40 C, 1.32 V, bcs | int1_settle | 3.248 ns, 0 % left to the printed 0.0001% | |
| ss, -40 C, 1.08 V, bcs (ss_bcs) | int1_settle | 12.497 ns, 0.0104% left | |
| ff, 85 C, 1.32 V, wcs (ff_wcs) | int1_settle | 6.593 ns, 0.0008% left | |
| ss, 85 C, 1.08 V, wcs | int2_loop | PM 92.06 degrees differential, 66.25 common mode; output common mode 0.604 to 0.607 V | |
| ff, 85 C, 1.08 V, bcs | int2_loop | PM 95.13 and 57.67 degrees; 0.589 to 0.593 V | |
| ss, -40 C, 1.32 V, wcs | int2_loop | no figure: the common-mode loop gain of phase 1 reads 0.93 at 1 kHz, below unity, so no margin can be read | |
| ff, -40 C, 1.32 V, bcs | int2_loop | PM 91.25 and 56.46 degrees; 0.592 to 0.595 V | |
| ss, -40 C, 1.08 V, bcs (ss_bcs) | int2_loop | PM 76.02 and 77.68 degrees; 0.604 to 0.606 V | |
| ff, 85 C, 1.32 V, wcs (ff_wcs) | int2_loop | PM 91.43 and 61.22 degrees; 0.592 to 0.594 V | |

Apart from the case below, every case holds the limits of the rows that it would fall under. The lead of P1E over P1 is at least 0.330 ns in every case, against its lower bound of 0.3 ns. The int1_settle and int2_loop cases were run on the OTAs with their present CMFBs (main at commit b816dd2); clock_phases and comparator_delay were run before the OTA changes, which do not load the clock lines differently.

## OTA2 at ss, -40 C, 1.32 V

In int2_loop's phase-1 configuration at ss, -40 C, 1.32 V with wcs passives, the operating point puts the tail cascode of OTA2 (MTAILC) at 0.043 V across it and each tail half (MTAILP, MTAILN) at 0.101 V against a saturation voltage of 0.171 V, with the input pair's sources at 0.144 V. The common-mode loop gain at 1 kHz reads 0.93, so the bench stops without a margin. At ss, -40 C, 1.08 V (ss_bcs) the same stage is in triode too (cascode 0.051 V, halves 0.111 V against 0.164 V, sources at 0.162 V), yet it keeps enough common-mode gain for a margin of 77.7 degrees. OTA2 idles at 352 uA at 1.32 V against 325 uA at 1.08 V, and the larger current lowers the input pair's sources by a further 18 mV. The stack under the input pair needs more room at cold, slow corners, for example a lower VBNC or a tail cascode of lower saturation voltage. It is not mended and stands in signoff/pending as int2_loop_ss_cold_high_supply.
