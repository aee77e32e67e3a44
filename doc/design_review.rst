Design review
=============

The plan was reviewed before any circuit work against the requirements alone. Each finding below came
with a failing case worked by hand or with a small behavioural model, and the plan was changed where a fix
is given. A second review of the plan added the four cases at the end of the table (R1 to R4). Nothing was simulated at transistor level for either review; the last column names the bench
or run that now covers each case, and says where that part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The threshold budget held only for a narrow band of node capacitance. With the loaded comparator gain
       of 0.245 and a 3 mV comparator sigma, grid, parasitic and offset errors summed to 63 to 71 mV
       against 60 mV.
     - blocks threshold_error_mismatch
     - Ladder sized to a window of extracted Cp/C0 near 1.4 %, held over three corners. Comparator sigma
       budgeted at 2.5 mV at its input, divided by the loaded gain.
     - thresholds bench at three corners and eight samples (schematic now, extracted once the quantizer
       core is drawn); doc/notes/ladder_grid.md
   * - 2
     - With b1 = 2, thresholds 40 mV inward took x1 to 0.46 V against a 0.4 V budget and the behavioural
       SNDR to 68 dB.
     - degrades SNDR margin at 1.08 V
     - b1 = 1, c2 = 1/2, k1 = 1, ku = 1/2, same NTF. x1 stays within 0.27 V with 60 mV threshold errors.
     - modulator_sine at tt; model_sndr with measured OTA swings (model not built yet)
   * - 3
     - OTA loads were given for the settling phase only. OTA1 in phase 1 and OTA2 in phase 2 cross over at
       about twice the frequency.
     - degrades phase margin rows
     - Both phase configurations budgeted and judged.
     - int1_loop, int2_loop
   * - 4
     - A plain 128-cycle average is off by up to 0.2 % of full scale from its window start, and two runs
       out of step differed by 0.39 % against the 0.5 % agreement row.
     - degrades model_agreement
     - DC inputs on the LSB/32 grid within ±0.5 V, with the same windows in model and transistors.
     - dc_transfer (model side not built yet)
   * - 5
     - DAC units enabled with phase 2 integrated a stale or glitching code, because SEL is valid only about
       3.5 ns after the latch edge at ss_cold. The zero-delay d_cosim logic hid it.
     - degrades INT1 settling and distortion
     - Delayed phase P2D from clkgen enables the references through SEL, at least 0.5 ns after SEL is valid
       and at most 4.5 ns after the latch edge.
     - int1_settle steps at P2D; dwa_timing prints the P2D margin over the DWA output; clock_phases
   * - 6
     - The ladder reset began with phase 2 while a comparator at 2 mV overdrive could still be deciding.
     - degrades thresholds near each threshold
     - Ladder reset also waits for P2D, and the comparators return to reset inside the ladder reset.
     - thresholds; dwa_timing
   * - 7
     - An open-loop clocked integrator ramps into its rails within one 150 kHz period for about 1 mV of
       offset, so the worst mismatch sample of ota1_psrr could not be read.
     - blocks ota1_psrr
     - Ci1 reset in every phase 1 with the input at VCM and the DAC balanced. The 150 kHz component of the
       end-of-phase-2 samples is fitted over 171 cycles and referred to the input by the noise gain.
     - ota1_psrr at three corners and eight samples; tests/test_tonefit.py
   * - 8
     - In either frozen phase the CMFB and summing nodes see only capacitors and open switches, so the AC
       operating point drove the outputs to a rail.
     - blocks four phase margin rows
     - Operating point from a short clocked transient, floating nodes held through 1 Tohm fixtures, Tian
       probe, and a check of the AC output common mode against the transient's (10 mV).
     - int1_loop, int2_loop; tests/test_loopgain.py
   * - 9
     - OTA1 settling is worst at slow, 85 C, 1.08 V with wcs capacitors, a crossing outside CI, where gm is
       0.85 of tt.
     - degrades int1_settling at a crossing
     - OTA1 GBW budgeted at that crossing, settling target 13 ns.
     - int1_settle at the crossings, once, outside CI (not run yet)
   * - 10
     - model_sndr at nominal corners drops the supply tone and the DAC mismatch line, and could print
       72.2 dB for a design at 71.5 dB.
     - false pass of the sndr row
     - The model injects the supply tone at the worse of nominal PSRR and 55 dB, draws unit and threshold
       errors with fixed seeds, clips at measured swings, and prints its seeds.
     - model_sndr (not built yet)
   * - 11
     - The CI time was never added up, and about 58 runs with whole-circuit runs of up to 800 clocks miss
       30 minutes at more than about 1 s of CPU per clock.
     - degrades the CI aim
     - Whole-circuit runs timed first, tally kept in the README, PSRR over 171 cycles, one start-up for the
       DC staircase, faults aimed at short benches.
     - README, CI time table
   * - 12
     - The kit has no slow standard-cell library below 125 C.
     - cosmetic
     - ss_cold timed with the slow 1.08 V, 125 C library, which is pessimistic.
     - dwa_timing
   * - 13
     - Beyond about ±0.5 V DC the loop's q leaves OTA2's range.
     - degrades DC benches near full scale
     - DC benches stay within ±0.5 V, and the model clips at measured swings.
     - dc_transfer
   * - R1
     - Nothing measures curvature of the input switches, the reference switching or OTA1. A cubic error with
       HD3 of -60 dBc at -3 dBFS passes main_dc, main_sine and model_agreement, while the model, fed with
       clean blocks, still reports 74 dB.
     - false pass of the sndr row
     - The model must take a nonlinear charge-transfer residue fitted from transistor-level INT1 (its DAC
       and switches) swept at each corner with a sine below 66 kHz. This is part of the model's description.
     - model_sndr (not built yet, listed in signoff/pending)
   * - R2
     - With the final value read at the end of phase 2, no settling result can exceed the window, so an OTA
       with a 4 ns closed-loop time constant passes at 14.4 ns while its true settling takes 27.6 ns.
     - false pass of int1_settling
     - int1_settle stretches phase 2 of the measured cycle to 80 ns and takes the final value from its last
       5 ns. The 0.1 % band is measured against that value.
     - int1_settle; tests/test_settling.py
   * - R3
     - Thresholds and comparator delay are bound to extracted netlists, but the only table judges
       schematics. A layout with Cp/C0 of 4 % instead of 1.4 % moves the outer thresholds enough to reach
       64 mV while every row passes.
     - false pass of the threshold rows once drawn
     - A second configuration of kind analog for the drawn quantizer core, with the threshold and
       comparator-delay rows run on its extracted netlist, and that delay fed to dwa_valid.
     - not built yet: the drawn core stands in signoff/pending
   * - R4
     - Between the end of phase 1 and P2D, OTA1 keeps beta near 0.85 while its load falls to about
       0.22 pF, so the crossover rises about 2.3 times and the margin can fall from 55 to about 39 degrees
       with neither frozen phase showing it.
     - false pass of int1_pm_dm and int1_pm_cm
     - int1_loop adds that interval as a third configuration, for the DM and CM loops, and judges the worst.
     - int1_loop
