# Whole-circuit runs at reltol=2e-3

A looser relative tolerance was tried to cut the CPU time of the whole-circuit runs. One dc_transfer run at tt (u = +51 steps of LSB/32, 152 clocks from the supply ramp, schematic of commit dfd66ad) stopped with "timestep too small" at 4.70 us with reltol=2e-3. The same run at reltol=1e-3 ran through in 900 s of CPU on a loaded machine (41301 time points, 10133 of them rejected) and read -0.0977 %FS, one LSB step in the 128-cycle average.

The whole-circuit decks keep reltol=1e-3 with gear and chgtol=1e-13 (doc/notes/transient-step-cap.md).
