# Clocked transients ran at the print step

A probe of twelve DAC units (192 transistors) with driven phases took 108 s for 32 clock periods at reltol=1e-3, with 820 time points a period. ngspice caps the internal step at the print step when no maximum step is given and the print step is below a fiftieth of the run, so `tran 50p` forced a 50 ps step whatever the error control allowed. A tighter reltol changed little for the same reason (134 s at 1e-4).

Fix: the benches give a print step of 1 ns and a maximum step of 1 ns (100 ps for int1_settle, which resolves a 0.1% band), and leave the rest to the truncation-error control. The same probe then took 20 s with 115 points a period at reltol=1e-3 and 39 s with 180 points at 1e-4. Whole-circuit runs use reltol=1e-3, because their figures (0.5% and 1% of full scale) are far above its error; int1_settle and ota1_psrr keep 1e-4, because they resolve 0.27 mV and tens of microvolts.
