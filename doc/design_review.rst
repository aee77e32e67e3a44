Design review
=============

The plan was reviewed before any circuit work against the requirements alone. Each finding of that review
(1 to 13) and of the second review of the plan (R1 to R4) came with a failing case worked by hand or with a
small behavioural model, and no circuit was simulated for them. The review of the changed plan (P1 to P5)
worked its cases by hand and with small calculations, and simulated nothing either.

Two reviews read the built circuit and ran short single-thread transistor-level decks of their own on
scratch copies. The review of the first circuit (C1 to C12) ran operating points at ss, INT1 settling after
balanced cycles, comparator offset sensitivities and a shorter PSRR record, and the figures in C1 and C7 come
from those decks. The review of the corners and drawn-core work (D1 to D10) ran a one-comparator deck on the
extracted and schematic comparator, the core thresholds bench on edited extracted netlists, split-supply
ota1_psrr decks at ss_cold sample 3 and ff_hot sample 4, and a 16-clock whole-circuit profile. The plan was
changed where a fix is given. The last column names the bench or run of the project that now covers each
case, or says that the part is not built yet.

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
   * - C1
     - int1_settle stepped in the first phase 2 after reset, while the summing nodes still held the reset level. After six balanced cycles the same step settled in 17.46 ns at ss_cold, with 0.27 % left at the end of phase 2, where the summing switch conducts through its PMOS alone.
     - false pass of int1_settling at ss_cold
     - The bench steps after nine balanced cycles and also prints the error left at the real end of phase 2. The summing PMOS is 96u (Ron x Cs1 near 0.3 ns) and OTA1's tail is 160 uA.
     - int1_settle with the rows int1_settling, int1_end_error and their ss, 85 C cases; doc/notes/int1-summing-switch.md
   * - C2
     - At ss, 1.08 V the fold nodes and the PMOS cascode leave little headroom, OTA1's gain falls from 50.0 to 34.2 dB at ±0.15 V a side at 85 C, and the output common mode sits 32 to 52 mV above VCM in the loop.
     - degrades SNDR margin
     - Bias references held at the sources' and sinks' own drain voltages and a CMFB reference that tracks the sinks. A gain-against-swing bench at 1.08 V at both temperature ends, centred on the loop's output common mode. The gain drop and the common mode still miss their limits.
     - ota_swing with the rows ota1_gain_drop, ota2_gain_drop, ota1_loop_cm, ota2_loop_cm (pending); doc/notes/amp-cm-reference.md
   * - C3
     - The DAC units' input gate (4u/8u) and the shared top-plate gate gave a sampling time constant near 1.9 ns at mid-rail and 2.6 ns at 0.56 V at ss_cold, with a residue depending on the input and the previous code.
     - degrades the sndr row
     - Input gates 8u/16u, top-plate gates 32u/64u, Cs2 switches 12u/24u. int1_linearity fits the charge transferred with Ci1 reset in every cycle and prints HD2, HD3 and the residue.
     - int1_linearity with the row int1_hd3 (-80 dBc); tests/test_linearity.py
   * - C4
     - P2D rose about 4.95 ns after the latch edge at ss, 85 C, 1.08 V, and the INT1 window fell to 14.43 ns.
     - degrades the INT1 window at a crossing
     - Smaller delay capacitor (3.6 um square): 4.30 ns and a 15.30 ns window there.
     - clock_phases with the rows p2d_delay, int1_window and their ss, 85 C cases
   * - C5
     - One dc_transfer input (-96 steps of LSB/32) and the startup input (+32) lay on output levels, where no DAC or threshold error can show.
     - false pass of one of the five points
     - Inputs -99, -45, +5, +51, +99 and +35 steps.
     - dc_transfer, startup; doc/notes/dc-input-on-level.md
   * - C6
     - A NaN in a record bit read as a low bit, and the pin guard of dc_transfer passed NaN.
     - false pass on a garbled record
     - The raw reader and the sampler refuse non-finite values, and the pin check passes only where every error is within tolerance.
     - tests/test_rawfile.py, test_records.py, test_looprecord.py; doc/notes/nan-in-record.md
   * - C7
     - The bare StrongARM had about 4.9 mV offset sigma at its input, so the eight samples held one threshold at 70.0 mV.
     - blocks threshold_error_mismatch
     - Static PMOS preamplifier per comparator, now 10 uA on 52 kohm loads (gain 4.5 at tt) so that the drawn wiring lets it settle, and an equaliser on the latch pair's drains: 1.95 mV sigma at the comparator input at tt from one-device sensitivity runs, and 36.6 mV worst over the eight samples in CI.
     - thresholds at 8 samples; comparator_offset; doc/quantizer.md; doc/notes/quant-comparator-offset.md
   * - C8
     - The stepping end of each chain was released on P1 while a 2 mV decision still ran.
     - degrades threshold_error at ss_cold
     - The stepped end is held by a keeper until P2D.
     - thresholds at three corners; doc/notes/quant-reference-release.md
   * - C9
     - dwa_timing drove the comparators through 50 ohm, not through the ladder with its kick.
     - optimistic dwa_valid
     - dwa_timing bisects the thresholds in test mode and drives each comparator 2 mV beyond its threshold through qladder, checking the overdrive at the comparator inputs.
     - dwa_timing (schematic; the extracted core is pending)
   * - C10
     - ota1_psrr referred x1 by (Cs1 + Ci1 + Cp)/Ci1 = 2.12 where the reset in every cycle gives 2.0.
     - degrades ota1_psrr margin
     - Referral by (Cs1 + Ci1)/Ci1.
     - ota1_psrr; tests/test_tonefit.py
   * - C11
     - The thresholds bench stood 2 kohm and 210 fF in for OTA2, the loop benches' transient replaced clkgen, and int2_loop loaded OTA2 with 1.3 pF.
     - the rule that no ideal source stands between the blocks
     - thresholds and dwa_timing carry INT2 in reset, the loop benches run clkgen and load OTA2 with qladder. INT1 in reset, the third loop state and the comparators' load on qladder remain stand-ins.
     - thresholds, dwa_timing, int1_loop, int2_loop; signoff/pending
   * - C12
     - The CI took 59.4 min and 291 CPU-min.
     - blocks landing on a 2-core machine
     - ota1_psrr on a 60-cycle record after 40 start-up cycles with INT2's sampling network as INT1's load, dc_transfer as five parallel runs released from reset after 8 clocks, KLU in the whole-circuit decks, the circuit fault on int1_settling. Looser transient tolerances were tried and stop on a time step or lose comparator decisions, so the budget is still missed (signoff/pending, ci_time).
     - README CI table; doc/notes/psrr-short-record.md, doc/notes/whole-circuit-tolerances.md
   * - P1
     - 200 CPU-min could not hold dc_transfer, the unchanged benches and a 390-clock linearity sine.
     - blocks the budget
     - Budget of 240 CPU-min and 30 min; int1_linearity on a memoryless sequence.
     - README CI table
   * - P2
     - The 4.5 % decision shunt was fitted to the bare latch; the preamplifier's pair moves the outer thresholds by -14 to +18 mV.
     - degrades threshold_error_mismatch
     - Shunt fitted again from a tt thresholds run with the preamplifier (5.90, 8.85, 8.43, 3.73 % of C0) and the grid solved for it: 60, 53, 91, 125, 7 + 7 units.
     - thresholds; doc/notes/ladder_grid.md; tests/test_ladder.py
   * - P3
     - A 14.8 ns settling could pass while INT1 is cut off at the end of a 14.5 ns window.
     - false pass at a late corner
     - Window at least 15 ns and the error at the real end of phase 2 held within 0.1 %.
     - int1_window, int1_end_error and their ss, 85 C rows
   * - P4
     - A swing bench centred on VCM certifies headroom that the loop, 32 mV off VCM, does not have.
     - degrades the model's clip levels
     - ota_swing centres on the loop's measured output common mode.
     - ota_swing
   * - P5
     - The crossings left out ff at -40 C and 1.32 V, where the non-overlap gaps are shortest.
     - degrades a margin
     - That crossing is in clock_phases (0.321 ns, limit 0.3 ns).
     - phase_gap_min at ff_hot, -40 and 85 C
   * - D1
     - The drawn comparator decided in 4.51 to 4.90 ns at ss_cold from 50 ohm (schematic 1.31 to 1.36 ns), because long neighbouring tracks loaded and coupled OP, OM, XP, XM, AP and AM, and the latch rows shared no axis; a decision still open when LATCH fell read as memory on D0.
     - blocks threshold_error at ss_cold and dwa_valid
     - strongarm redrawn as one cluster 28.1 um wide, every row an exact mirror image about one axis, OP and OM at 9.7 fF each, LATCH and LATCHB on no neighbouring tracks, no TAIL transistor. The extracted cell decides in 1.962 ns at ss_cold (1.921 ns on the merged netlist), 1.137 ns at tt and 0.791 ns at ff_hot. LATCH still falls after P2D, which rises after the DWA output is valid, so no decision is cut, and clkgen was not changed.
     - comparator_delay with the project's row of 2.0 ns on the merged extraction at three corners; thresholds, dwa_timing and the core bench on the extracted core; doc/notes/quant-comparator-layout.md
   * - D2
     - The extracted core read 57.1 mV at ff_hot with no mismatch: outward ladder error from wiring that does not scale with the MIM, a decision shunt fitted on the schematic comparator, and a drawn comparator offset of -2.3 to -3.0 mV referred by 8.2.
     - blocks threshold_error and threshold_error_mismatch
     - Node gains raised (D3), the comparator's loads drawn exactly symmetric (systematic offset -0.09, -0.18 and -0.32 mV at ss_cold, tt and ff_hot), and the grid solved on the new extraction over the 0.9 to 1.1 scales that stand for the capacitor corners (6.8 mV worst computed). The decision shunt was not fitted again on the extracted comparator; the grid uses the shunt fitted on the schematic comparator.
     - thresholds (three corners and eight samples) and the core bench, both on the extracted core
   * - D3
     - The ladder was not compact (79,269 um2, units filling 42% of their pitch), its floating nodes carried 97 to 226 fF of wiring through a bus under the array with every switch at the left, node 3's gain was 0.24, and the routes to the comparators were not drawn.
     - degrades both threshold rows
     - qladder redrawn at 39,098 um2 with each node's wiring local to a channel above its comparator, the switches mirrored about the axis and the routes drawn in the cell. The nodes carry 46 to 80 fF, the gains are 0.673, 0.461, 0.375 and 0.334 (referral 2.97 to 5.99) and the grid is 56, 60, 108, 149, 7 + 7.
     - thresholds and the core bench on the extracted core; doc/notes/ladder-compact-layout.md, doc/notes/ladder_grid.md; the joining of the cells stands in signoff/pending (quantizer_core_routes)
   * - D4
     - Two transmission gates of 8u/16u in series left the input plates up to 10.5 mV short of the pins at the latch edge at ss_cold.
     - degrades threshold_error at ss_cold and the loop's quantizer input
     - Plate, test and select gates 24u/48u: at most 0.56 mV at ss_cold in a design deck on the schematic.
     - thresholds and the core bench at ss_cold on the extracted core; doc/notes/ladder-plate-settling.md
   * - D5
     - The supply tone reaches x1 through the clock levels of INT1's top-plate and reset switches and OTA1's CMFB switches.
     - blocks ota1_psrr at ss_cold and ff_hot
     - Not built yet: switches driven from a level that does not follow VDD.
     - ota1_psrr (signoff/pending)
   * - D6
     - The running loop weighs the supply tone 6 dB above the row's OTA-referred figure.
     - leaves the sndr row without margin
     - Not built yet: model_sndr injects the tone with that referral.
     - model_sndr (not built yet, signoff/pending)
   * - D7
     - The 6 dB gain-drop rows do not predict SNDR; the model needs gain against swing.
     - the model's inputs
     - Not built yet: the model takes A(v) and the clip level from ota_swing's method.
     - ota_swing; model_sndr (not built yet)
   * - D8
     - OTA2's tail stack has less room than one tail half needs at ss, -40 C, 1.32 V, and is in triode at 1.08 V.
     - loses the common-mode loop at a crossing
     - Not built yet.
     - int2_loop at that crossing (signoff/pending, int2_loop_ss_cold_high_supply)
   * - D9
     - CI ran 16 simulations on 8 cores, which inflated every run's CPU, and ran past time-outs on a shared machine.
     - CI near its 120-minute limit
     - The configurations run one after the other and dc_transfer's five inputs one after the other, so no more ngspice runs than cores are alive. The drawn cells are simulated from a merged extraction, the quantizer benches set KLU, ota1_psrr starts its fit after 36 cycles (0.13 dB from 40 at ss_cold), and dc_transfer's time-out is 150 minutes.
     - README CI tally with the most runs at once (CI runs of commits 343ad57 and 353d990: 49.9 and 56.9 min, at most 8 ngspice runs at once); doc/notes/psrr-start-up.md, doc/notes/whole-circuit-solver.md
   * - D10
     - Thin margins: phase gap 0.321 ns at ff, -40 C, OTA1's loop common mode 0.6095 V, P2D 4.298 ns and the window 15.30 ns at ss, 85 C.
     - degrades margins
     - clkgen was not changed, because the redrawn comparator decides before P2D, so the margins stand as measured. The early lead has a lower bound only (row early_lead).
     - clock_phases with phase_gap_min, early_lead, p2d_delay_slow_hot and int1_window_slow_hot; ota_swing
   * - E1
     - With RSTN high from power-up, x1 and q saturated within two clocks and every code read 8 (tt, whole circuit).
     - no start without reset
     - Power-up reset stated in the README, circuit unchanged.
     - startup holds RSTN low 16 periods
