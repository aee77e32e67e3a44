# Clock generator

## Structure

clkgen is a static CMOS phase generator of 62 sg13_lv transistors, one delay capacitor (cap_cmim, 3.6 um square, about 22 fF) and estimated clock-route wiring on every output. Every output is driven by its own gate, with no buffer chains behind them.

Phase 1 starts from `P1EB = NAND(CLK, P2OFF)`, where P2OFF is a weak inverter of P2D, so phase 1 cannot begin until P2D and P2 have fallen. P1E is the inverse of P1EB. P1 is `NAND(P1EB, P1EDLY)`, where P1EDLY is a small inverter of P1E, so P1 rises together with P1E but falls only after P1E has fallen. P1B is the inverse of P1. PS is `not(P1EB and P1EDLY or TEST)` (an AOI21), which is the P1 function forced low in test mode, and PSB is its inverse.

Phase 2 is `P2B = NAND(CLKB, P1OFF)` and its inverse P2, with P1OFF a weak inverter of P1. P1OFF and P2OFF set the non-overlap gaps.

The latch-edge delay is a 0.5u/1.6u pmos that charges the delay capacitor once P1E falls, followed by two inverters that square the ramp. The long pmos loses current when hot, so the delay is longest at ss, 85 C, 1.08 V, and the capacitor is sized for that crossing (doc/notes/clkgen-p2d-hot.md). `P2DB = NAND(CLKB, LATCHDONE)` and its inverse P2D therefore rise a fixed delay after the latch edge, and fall with CLKB at the end of phase 2, in the same stage as P2. The long pmos and the logic both slow down at ss_cold, so the delay tracks the comparator and DWA path.

LATCH is `CLKB and P1EB and P2OFF` (NAND3 and inverter). It rises as P1E falls, falls when the weak P2OFF inverter has followed P2D up, and is held low by CLKB from the end of phase 2 until P1E rises, which suppresses the runt pulse otherwise left between P2D falling and P1EB falling.

RST is `NAND(RSTN, not TEST)` and RSTB its inverse, with no clock in the path.

| port | asserted | next-stage load in the testbench |
|---|---|---|
| P1, P1B | phase 1, with its complement | 222 fF, 285 fF |
| P1E, P1EB | early phase 1 | 115 fF, 230 fF |
| P2, P2B | phase 2 | 145 fF, 447 fF |
| P2D, P2DB | delayed phase 2 | 250 fF, 150 fF |
| LATCH | comparator evaluation | 64 fF |
| PS, PSB | P1 while TEST is low | 84 fF, 140 fF |
| RST, RSTB | RSTN low or TEST high | 10 fF, 18 fF |

The testbench loads are switch gates at 1.3 fF/um (measured with a tt gate-charge run), 150 fF for each ladder clock line, 8 fF per StrongARM clock input and 10 fF for each pair of CMFB switches. The clock-route wiring (10 to 30 fF a line) is inside clkgen, so whole-circuit runs carry it too.

## Timing

A transmission gate counts as open once both of its gates are off and as closed once either is on, at the 50% points. Gaps are measured from the opening of one pair to the closing of the next. The latch edge is the falling edge of P1E.

| figure | ss_cold | tt | ff_hot | ss, 85 C | ff, -40 C | required |
|---|---|---|---|---|---|---|
| gap P1 pair to P2 pair, ns | 0.780 | 0.607 | 0.512 | 0.870 | 0.430 | 0.3 at ff to 1.0 at ss |
| gap P2 pair to P1 pair, ns | 0.965 | 0.599 | 0.406 | 0.970 | 0.382 | same |
| gap P2 pair to P1E pair, ns | 0.813 | 0.507 | 0.347 | 0.815 | 0.326 | same |
| gap PS pair to P2 pair, ns | 0.767 | 0.586 | 0.488 | 0.850 | 0.412 | same |
| gap P2D fall to PS pair, ns | 0.829 | 0.513 | 0.346 | 0.827 | 0.329 | same |
| gap P2D fall to P1 pair, ns | 0.803 | 0.500 | 0.340 | 0.803 | 0.321 | same |
| early lead, P1E fall to P1 fall, ns | 0.816 | 0.509 | 0.350 | 0.801 | 0.330 | 0.3 or more |
| early lead, P1E pair to P1 pair open, ns | 1.021 | 0.632 | 0.429 | 1.013 | 0.404 | |
| latch edge to LATCH rise, ns | 0.121 | 0.079 | 0.058 | 0.126 | 0.053 | |
| latch edge to P2D rise, ns | 3.620 | 2.645 | 2.145 | 4.298 | 1.694 | DWA valid + 0.5 to 4.5 |
| LATCH fall after P2D rise, ns | 0.789 | 0.506 | 0.372 | 0.803 | 0.338 | 0.3 or more |
| LATCH fall before P2D fall, ns | 15.35 | 16.52 | 17.12 | 14.66 | 17.59 | |
| P2D rise to end of phase 2, ns | 15.97 | 16.93 | 17.42 | 15.30 | 17.87 | 15 or more |
| worst 10 to 90% edge, ps | 356 (P2B) | 295 (P2B) | 279 (P2B) | 424 (P2B) | 212 (P2B) | |

The figures are from the schematic netlist, run as `signoff sim signoff/texladq.toml clock_phases --corner CORNER` (the crossings with `--at temp=85` on ss_cold and `--at temp=-40` on ff_hot) with the gear method at reltol 1e-4. In test mode PS stays below 30 mV and RST within 2 mV of the supply at ff_hot and at ff, -40 C, while P1, P2, P2D and LATCH keep running. Clock power is 0.207 mW at ff_hot and 0.184 mW at ff, -40 C. P2D rises 0.90, 0.66 and 0.94 ns after the DWA output is valid at tt, ss_cold and ff_hot, which is the latch-to-P2D delay above (schematic) less dwa_valid in the README's results (extracted ladder and comparators).

The early lead is set by gate delays, which differ by a factor of about 2.5 between ff at -40 C and ss_cold, so a lead of 0.33 ns at ff, -40 C gives 0.82 ns at ss_cold (doc/notes/clkgen-early-lead-spread.md). The lead has a lower bound only. A longer lead delays P2 and is paid from the phase-2 window, which has rows of its own and is still 15.3 ns at ss, 85 C, and it keeps the ladder's input plates on q while the comparators decide.

The rows p2d_delay, p2d_delay_slow_hot, int1_window, int1_window_slow_hot, phase_gap_min and early_lead (ff_hot at -40 and 85 C) and phase_gap_max (ss_cold at -40 and 85 C) of signoff/texladq.toml hold these figures.

## Testbench

benches/clock_phases.sp ramps the supply over 100 ns, releases RSTN at 150 ns and clocks 18 periods from 200 ns through 50 ohm with 100 ps edges. RSTN is held low for two periods from 5 ns into phase 1 of period 10, and TEST is high for three periods from the middle of phase 2 of period 13. benches/clock_phases.py measures periods 2 to 9 and prints the least of each lower-bounded interval, the greatest of the latch-to-P2D delay and the gaps, and the least of all gaps (gap_min_ns). The edge code is python/texladq/edges.py, which reads the raw file through texladq.rawfile.

The bench takes about 1800 time steps per period (the maximum step is 25 ps) and 40 to 50 s of CPU for its 903 ns at each corner.
