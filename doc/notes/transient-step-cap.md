# Clocked transients ran at the print step

A probe of twelve DAC units (192 transistors) with driven phases took 108 s for 32 clock periods at reltol=1e-3, with 820 time points a period. ngspice caps the internal step at the print step when no maximum step is given and the print step is below a fiftieth of the run, so `tran 50p` forced a 50 ps step whatever the error control allowed. A tighter reltol changed little for the same reason (134 s at 1e-4).

Fix: the benches give a print step of 1 ns and a maximum step of 1 ns (100 ps for int1_settle, which resolves a 0.1% band), and leave the rest to the truncation-error control. The same probe then took 20 s with 115 points a period at reltol=1e-3 and 39 s with 180 points at 1e-4. Whole-circuit runs use reltol=1e-3, because their figures (0.5% and 1% of full scale) are far above its error; int1_settle and ota1_psrr keep 1e-4, because they resolve 0.27 mV and tens of microvolts.

The time points that remained sat at the clock edges, the comparator decisions and P2D, and a quarter of them were rejected by the truncation-error test on charge. A 24-clock whole-circuit run at tt took 248 s with the default absolute tolerances and 117 s with abstol=1e-9, vntol=1e-5 and chgtol=1e-13, with x1 within 0.04 mV and q within 0.12 mV of the default run in every cycle. chgtol=1e-12 moved q by 97 mV and is not used. The whole-circuit decks use the looser set. ota1_psrr uses abstol=1e-9 and chgtol=1e-13 at reltol=1e-4: on mismatch sample 1 at tt it read 71.6 dB where the default tolerances read 73.9 dB (11.1 against 8.6 uV of tone at x1), in 426 s instead of 749 s, so its error lies on the pessimistic side.

With gear integration and the looser set, the first modulator_sine run at tt stopped at 4.50 us (cycle 107, 2.4 ns after the latch edge) with "timestep too small". Trapezoidal integration with the same tolerances ran the whole record (track_err_pct 0.012, power 0.933 mW), and on the 24-clock comparison it stayed within 0.04 mV of the default run on x1 and 0.09 mV on q. The whole-circuit decks use method=trap; the block benches keep gear.

In the first whole CI run, modulator_sine at tt stopped again with "timestep too small", at 1.34 us (the latch edge of cycle 26), with 1313 Newton iterations on the last time point. The same deck cut to 1.4 us failed at the same point by itself, and passed with either rshunt=1e12 added or with abstol and vntol back at their defaults (trap, reltol=1e-3, chgtol=1e-13), at the same speed. A voltage tolerance of 10 uV lets the Newton loop stop short at the comparators' regeneration, so the decks keep the default abstol and vntol and loosen only chgtol.
