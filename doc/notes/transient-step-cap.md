# Clocked transients ran at the print step

A probe of twelve DAC units (192 transistors) with driven phases took 108 s for 32 clock periods at reltol=1e-3, with 820 time points a period. ngspice caps the internal step at the print step when no maximum step is given and the print step is below a fiftieth of the run, so `tran 50p` forced a 50 ps step whatever the error control allowed. A tighter reltol changed little for the same reason (134 s at 1e-4).

Fix: the benches give a print step of 1 ns and a maximum step of 1 ns (100 ps for int1_settle, which resolves a 0.1% band), and leave the rest to the truncation-error control. The same probe then took 20 s with 115 points a period at reltol=1e-3 and 39 s with 180 points at 1e-4. Whole-circuit runs use reltol=1e-3, because their figures (0.5% and 1% of full scale) are far above its error; int1_settle and ota1_psrr keep 1e-4, because they resolve 0.27 mV and tens of microvolts.

The time points that remained sat at the clock edges, the comparator decisions and P2D, and a quarter of them were rejected by the truncation-error test on charge. A 24-clock whole-circuit run at tt took 248 s with the default absolute tolerances and 117 s with abstol=1e-9, vntol=1e-5 and chgtol=1e-13, with x1 within 0.04 mV and q within 0.12 mV of the default run in every cycle. chgtol=1e-12 moved q by 97 mV and is not used. The whole-circuit decks use the looser set. ota1_psrr uses abstol=1e-9 and chgtol=1e-13 at reltol=1e-4: on mismatch sample 1 at tt it read 71.6 dB where the default tolerances read 73.9 dB (11.1 against 8.6 uV of tone at x1), in 426 s instead of 749 s, so its error lies on the pessimistic side.

## Timestep too small in the whole circuit

The looser set then proved fragile over whole records. Full modulator_sine runs at tt (280 clocks) stopped with "timestep too small" at a latch edge or a P2D edge in four of six settings, and the first whole CI run lost modulator_sine and two dc_transfer runs the same way:

| method, tolerances beyond reltol=1e-3 | result |
|---|---|
| gear, abstol=1e-9 vntol=1e-5 chgtol=1e-13 | stopped at 4.50 us |
| trap, abstol=1e-9 vntol=1e-5 chgtol=1e-13 | ran through with one ladder netlist (0.012 %FS), stopped at 1.34 us with the final one |
| trap, the same and rshunt=1e12 | stopped at 5.75 us |
| trap, chgtol=1e-13 | stopped at 11.02 us |
| gear, chgtol=1e-13 | ran through: 0.0081 %FS, 0.930 mW, 1937 s |
| gear, abstol=1e-9 vntol=1e-5 chgtol=1e-13 rshunt=1e12 | ran through: 0.0079 %FS, 0.930 mW, 1833 s |

Every setting with vntol=1e-5 stopped unless rshunt was added to gear, and trapezoidal integration stopped with the default tolerances as well, so the cause was not isolated further. The whole-circuit decks therefore use gear with reltol=1e-3 and chgtol=1e-13 and keep the default abstol and vntol. ota1_psrr, which never stopped in 27 runs, keeps gear with reltol=1e-4, abstol=1e-9 and chgtol=1e-13.
