# Clock generator

## Structure

clkgen is a static CMOS phase generator of 62 sg13_lv transistors, one delay capacitor (cap_cmim, 4.1 um square, about 28 fF) and estimated clock-route wiring on every output. Every output is driven by its own gate, with no buffer chains behind them.

Phase 1 starts from `P1EB = NAND(CLK, P2OFF)`, where P2OFF is a weak inverter of P2D, so phase 1 cannot begin until P2D and P2 have fallen. P1E is the inverse of P1EB. P1 is `NAND(P1EB, P1EDLY)`, where P1EDLY is a small inverter of P1E, so P1 rises together with P1E but falls only after P1E has fallen. P1B is the inverse of P1. PS is `not(P1EB and P1EDLY or TEST)` (an AOI21), which is the P1 function forced low in test mode, and PSB is its inverse.

Phase 2 is `P2B = NAND(CLKB, P1OFF)` and its inverse P2, with P1OFF a weak inverter of P1. P1OFF and P2OFF set the non-overlap gaps.

The latch-edge delay is a 0.5u/1.6u pmos that charges the delay capacitor once P1E falls, followed by two inverters that square the ramp. `P2DB = NAND(CLKB, LATCHDONE)` and its inverse P2D therefore rise a fixed delay after the latch edge, and fall with CLKB at the end of phase 2, in the same stage as P2. The long pmos and the logic both slow down at ss_cold, so the delay tracks the comparator and DWA path.

LATCH is `CLKB and P1EB and P2OFF` (NAND3 and inverter). It rises as P1E falls, falls when the weak P2OFF inverter has followed P2D up, and is held low by CLKB from the end of phase 2 until P1E rises, which suppresses the runt pulse otherwise left between P2D falling and P1EB falling.

RST is `NAND(RSTN, not TEST)` and RSTB its inverse, with no clock in the path.

| port | asserted | next-stage load in the testbench |
|---|---|---|
| P1, P1B | phase 1, with its complement | 200 fF, 230 fF |
| P1E, P1EB | early phase 1 | 42 fF, 70 fF |
| P2, P2B | phase 2 | 105 fF, 170 fF |
| P2D, P2DB | delayed phase 2 | 250 fF, 150 fF |
| LATCH | comparator evaluation | 64 fF |
| PS, PSB | P1 while TEST is low | 84 fF, 140 fF |
| RST, RSTB | RSTN low or TEST high | 10 fF, 18 fF |

The testbench loads are switch gates at 1.3 fF/um (measured with a tt gate-charge run), 150 fF for each ladder clock line, 8 fF per StrongARM clock input and 10 fF for each pair of CMFB switches. The clock-route wiring (10 to 30 fF a line) is inside clkgen, so whole-circuit runs carry it too.

## Timing

A transmission gate counts as open once both of its gates are off and as closed once either is on, at the 50% points. Gaps are measured from the opening of one pair to the closing of the next. The latch edge is the falling edge of P1E.

| figure | ss_cold | tt | ff_hot | required |
|---|---|---|---|---|
| gap P1 pair to P2 pair, ns | 0.74 | 0.57 | 0.48 | 0.3 at ff_hot to 1.0 at ss_cold |
| gap P2 pair to P1 pair, ns | 0.92 | 0.57 | 0.39 | same |
| gap P2 pair to P1E pair, ns | 0.75 | 0.47 | 0.32 | same |
| gap PS pair to P2 pair, ns | 0.70 | 0.53 | 0.42 | same |
| gap P2D fall to PS pair, ns | 0.77 | 0.48 | 0.32 | same |
| gap P2D fall to P1 pair, ns | 0.77 | 0.48 | 0.33 | same |
| early lead, P1E fall to P1 fall, ns | 0.83 | 0.51 | 0.34 | 0.3 to 0.5 |
| early lead, P1E pair to P1 pair open, ns | 1.03 | 0.63 | 0.42 | |
| latch edge to LATCH rise, ns | 0.11 | 0.07 | 0.05 | |
| latch edge to P2D rise, ns | 4.17 | 3.04 | 2.45 | 4.0 to 4.5 at ss_cold |
| LATCH fall after P2D rise, ns | 0.78 | 0.50 | 0.36 | 0.3 or more |
| LATCH fall before P2D fall, ns | 14.8 | 16.2 | 16.8 | |
| P2D rise to end of phase 2, ns | 15.5 | 16.6 | 17.1 | 14.5 or more |
| RSTN fall to RST and RSTB, ns | 0.28 | 0.17 | 0.12 | a fraction of a ns |
| RSTN rise to RST release, ns | 0.25 | 0.15 | 0.11 | |
| TEST rise to RST, ns | 0.34 | 0.22 | 0.15 | |
| worst 10 to 90% edge, ps | 342 (PS) | 283 (P2B) | 267 (P2B) | about 100 to 200 at ss_cold |
| clock power, mW | 0.093 | 0.113 | 0.150 | 0.25 at tt |

The figures are from the schematic netlist, run as `signoff sim signoff/texladq.toml clock_phases --corner CORNER` with the gear method at reltol 1e-4. In test mode PS stays below 30 mV and RST within 2 mV of the supply at every corner, while P1, P2, P2D and LATCH keep running.

The early lead is set by gate delays, which differ by a factor of about 2.4 between ff_hot and ss_cold, so the 0.3 ns minimum at ff_hot gives 0.83 ns at ss_cold. A longer lead only delays P2 and is paid from the phase-2 window, which still has 1 ns of margin at ss_cold.

## Testbench

benches/clock_phases.sp ramps the supply over 100 ns, releases RSTN at 150 ns and clocks 18 periods from 200 ns through 50 ohm with 100 ps edges. RSTN is held low for two periods from 5 ns into phase 1 of period 10, and TEST is high for three periods from the middle of phase 2 of period 13. benches/clock_phases.py measures periods 2 to 9 and prints the least of each lower-bounded interval and the greatest of the latch-to-P2D delay and the gaps. The edge code is python/texladq/edges.py, which reads the raw file through texladq.rawfile.

The bench takes about 1740 time steps per period (the maximum step is 25 ps) and 48 s of analysis time for its 903 ns at tt.
