# P2D late at ss, 85 C, 1.08 V

## Failure

At ss, 85 C, 1.08 V with wcs passives P2D rose 4.958 ns after the latch edge, against at most 4.5 ns, and the window from P2D to the end of phase 2 fell to 14.67 ns, against at least 15 ns (clock_phases, `--corner ss_cold --at temp=85`, schematic).

## Cause

The delay is set by a 0.5u/1.6u pmos charging a cap_cmim. The long pmos loses current when hot at 1.08 V, so the delay grows by about 19% from -40 C to 85 C at ss, while the capacitor was sized for 4.17 ns at ss_cold, close to the limit.

## Fix

The delay capacitor went from 4.1 um to 3.6 um square. P2D now rises 4.298 ns after the latch edge at ss, 85 C (window 15.30 ns), 3.620 ns at ss_cold, 2.645 ns at tt, 2.145 ns at ff_hot and 1.694 ns at ff, -40 C, 1.32 V. Its margin over the DWA output is given in doc/clocks.md. Both crossings are rows of the project's configuration.
