# Whole-circuit runs and the transient tolerances

## Failure

The CI budget (240 CPU-min) is missed by about a factor of 2.5, and dc_transfer alone takes more than it. The whole-circuit runs cost about 6.4 s of CPU a clock at tt, about twice the first circuit's 3.3 s.

## What was tried

A 20-clock profile deck (the dc_transfer deck at u = +51 LSB/32, stopped 4 clocks after the reset is released, tt, schematic, one ngspice run a core) was run with one setting changed at a time from the decks' gear, reltol=1e-3, chgtol=1e-13 and KLU:

| setting | CPU, s | accepted points | rejected points | Newton iterations |
|---|---|---|---|---|
| as in the decks | 129.0 | 4394 | 1262 | 21745 |
| abstol=1e-10 | 121.6 | 4398 | 1276 | 21330 |
| vntol=1e-5 | 128.9 | 4387 | 1269 | 21594 |
| itl4=30 | 130.9 | 4394 | 1262 | 21745 |
| trtol=15, trtol=2 | 118.0, 119.2 | 4394 | 1262 | 21745 |
| trap | 101.1 | 3384 | 893 | 17550 |
| chgtol=1e-12 | 68.6 | 2247 | 318 | 12439 |
| chgtol=1e-11 | stopped at 0.48 us (timestep too small) | | | |
| each ladder capacitor as one instance with m | same points | 4394 | 1261 | 21700 |

Device evaluation was 113 of the 129 s, and matrix work under 9 s. trtol and itl4 change nothing, so the steps are not set by the truncation test that trtol scales nor by Newton failures, and the unit array does not set them either. chgtol moves them, because it floors the charge tolerance of the transistors' truncation test.

The five dc_transfer inputs were then run over their whole 152 clocks at tt with chgtol=1e-13 and 1e-12. With 1e-13 every run went through and read -0.0977, +0.0977, 0, +0.0977 and 0 %FS (u = -99, -45, +5, +51, +99 LSB/32), with about 32,600 accepted and 10,300 rejected points and 1358 to 1396 s of CPU a run while 15 runs shared the 8 cores. With 1e-12 the runs at -99 and +5 stopped with "timestep too small" at 6.07 and 3.64 us, at a latch edge and a P2D edge, and the other three read 0 %FS in 950 to 960 s. trapezoidal integration stops the same way (doc/notes/whole-circuit-reltol.md).

The thresholds bench, which runs at the default chgtol, was run at tt with chgtol=1e-13 as well. Its memory check failed (D0 decided against a probe 1.0 mV beyond its threshold after a far input), where the default setting read a worst error of 3.223 mV in 501 s, so the comparator decisions need the tighter charge tolerance.

## Result

No tolerance gives a safe cut, and the whole-circuit decks keep gear, reltol=1e-3, chgtol=1e-13 and KLU. The CPU of these runs is device evaluation at about 280 time points a clock, set by the clock, latch and P2D edges and by the transistors' charge truncation. The CI budget stands in signoff/pending as ci_time.

## Later runs

A 40-clock profile of the dc_transfer deck at u = +51 LSB/32, tt, schematic, with the reset released after 16 clocks, took 334 s of CPU (8756 accepted points), and the same deck stopped at the reset's release took 145 s (3497 points), while about seven other simulations shared the machine. That is 7.9 s a running clock and about 9 s a reset clock with the supply ramp. In a running clock about 70 points fall in the 2 ns after the clock's rising edge and about 110 between 18 and 26 ns, around the latch and P2D edges, and the rest fall at the 1 ns maximum step. A 2 ns maximum step gave 8063 points and 342 s, so it was not kept.

In a one-round thresholds deck (nine clocks, tt, schematic), each ladder capacitor as one instance with m took 42.5 s against 46.8 s, with the same points. The unit array stays, because a merged instance draws one mismatch value for all of its units.

x1's common mode at the end of each reset clock of the same deck read 0.6640, 0.6147, 0.6005, 0.5964, 0.5952 and 0.5948 V after 1, 3, 5, 7, 9 and 11 clocks, and 0.5947 V from the twelfth on, and q's was at 0.5979 V from the fourth clock. dc_transfer therefore releases the reset after 8 clocks, with x1's common mode 0.8 mV from its final level and 8 more clocks before the averaging window. At ss_cold its five inputs (u = -99, -45, +5, +51, +99 LSB/32) read 0, +0.0977, 0, 0 and 0 %FS in that setting (`signoff sim signoff/texladq.toml dc_transfer --corner ss_cold`), the same worst figure as with 16 reset clocks.
