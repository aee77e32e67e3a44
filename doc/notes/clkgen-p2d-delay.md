# Latch-to-P2D delay three times too long, and a slow P2D edge

A 0.5u/5u pmos on a 27 fF capacitor gave 9.4 ns from the latch edge to P2D at tt and 12.6 ns at ss_cold, against 4.0 to 4.5 ns at ss_cold. With L = 1.6u and a 4.1 um capacitor the delay is 4.17 ns at ss_cold.

The ramp on the capacitor is slow by design (about 0.15 V/ns at ss_cold), and a single squaring inverter into the P2D NOR left P2D with a 470 ps rise at ss_cold and 1 ns in the first cut. Two squaring inverters feed `P2DB = NAND(CLKB, LATCHDONE)` now, and P2D rises in 214 ps at ss_cold.
