# texladq

texladq is a second-order, nine-level switched-capacitor delta-sigma modulator for the baseband of a narrowband IoT receiver, on IHP SG13G2. It samples at 25.6 MHz with an oversampling ratio of 64 (200 kHz band), has a 1.2 Vpp differential full scale and runs from 1.08 to 1.32 V over -40 to 85 C. Its quantizer is a capacitive ladder with eight comparators (a static PMOS preamplifier ahead of a StrongARM latch) sharing one zero threshold, and the feedback DAC is an eight-unit cap_cmim array whose units are rotated by data-weighted averaging. Clock, references and the 20 uA bias current come from outside.

```
             +----------------------------------- texladq_core ------------------------------------+
 INP, INN -->| INT1: 8 DAC units, Ci1, OTA1 --x1--> INT2 and sum: Cs2, Cfu, Cf1, Ci2, OTA2 --q--+    |
             |      ^                  ^                                ^                       |    |
             |      | SEL[7:0]         +-------- u (feedforward) -------+                       v    |
             |      |                                               ladder: 4 chains, 8 StrongARM --> D[7:0]
             | clkgen: P1 P1E P2 P2D LATCH PS RST        bias: IBIAS 20 uA -> OTA bias lines          |
             +------|--------------------------------------------------------------------------|---+
                    +-------------------- DWA (SystemVerilog, rotate by pointer) <--------------+
```

The loop is a cascade of integrators with input feedforward (CIFF): x1 += u - v, x2 += x1/2, q = u/2 + x1 + x2, so the noise transfer is (1 - z^-1)^2 and the signal transfer is 1. The DWA sits outside the analog core, between D[7:0] and SEL[7:0]; in the testbenches it runs through ngspice's d_cosim with a Verilator build of rtl/dwa.sv.

## Results

The figures below are from the whole CI run of commit 042edd7 on a clean clone (`.ci/run`, both configurations), on the schematic (xschem leaves with junction areas and wire loads; the ladder nodes carry the drawn ladder's extracted wiring), unless the row says otherwise. The real-number model is not built yet.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| main_dc (worst 128-cycle average of five DC inputs) | 1 %FS | 0.0977 %FS | 0.0977 %FS | 0.1953 %FS | dc_transfer |
| main_sine, power | 0.5 %FS, 2 mW | 0.0116 %FS, 1.158 mW | | | modulator_sine |
| threshold_error (worst of eight, input-referred) | 60 mV | 4.395 mV | 8.496 mV | 4.980 mV | thresholds |
| threshold_error_mismatch (worst of 8 samples at tt) | 60 mV | 36.621 mV (sample 4; 14.355 mV at best) | | | thresholds |
| dwa_valid (latch edge to DWA output, 2 mV through the ladder) | 4.0 ns | 1.351 ns | 2.227 ns | 0.949 ns | dwa_timing |
| int1_settling (0.1%, step after nine balanced cycles) | 15 ns | 6.15 ns | 13.57 ns | 5.71 ns | int1_settle |
| int1_pm_dm, int1_pm_cm (worst of three configurations) | 55, 45 deg | 72.0, 98.1 | 79.7, 98.7 | 71.3, 98.7 | int1_loop |
| int2_pm_dm, int2_pm_cm (worst of two configurations) | 55, 45 deg | 93.0, 58.5 | 75.0, 79.1 | 89.7, 63.0 | int2_loop |
| ota1_psrr (worst of 8 samples, 60-cycle record) | 55 dB | 55.68 dB | 50.79 dB (sample 3), not met | 53.54 dB (sample 4), not met | ota1_psrr |
| ota1_psrr_stretch | 65 dB | not met | not met | not met | ota1_psrr |
| int1_hd3 (project row) | -80 dBc | -80.90 dBc | -90.61 dBc | -81.46 dBc | int1_linearity |
| int1_end_error (project row) | 0.1 % | 0.0006 % | 0.0251 % | 0.0009 % | int1_settle |
| ota1_gain_drop at 1.08 V, -40 and 85 C (project row) | 6 dB | 5.87, 12.21 dB | 5.01, 11.77 dB | 7.13, 12.56 dB, not met | ota_swing |
| ota2_gain_drop at 1.08 V, -40 and 85 C (project row) | 6 dB | 13.43, 16.53 dB | 13.75, 16.75 dB | 13.26, 16.45 dB, not met | ota_swing |
| ota1_loop_cm at 1.08 V, -40 and 85 C (project row) | 0.59 to 0.61 V | 0.6035, 0.6039 V | 0.6032, 0.6056 V | 0.6095, 0.6053 V | ota_swing |
| ota2_loop_cm at 1.08 V, -40 and 85 C (project row) | 0.59 to 0.61 V | 0.5995, 0.5982 V | 0.6062, 0.6067 V | 0.5957, 0.5932 V | ota_swing |
| sndr, model_agreement | 72 dB, 0.5 %FS | model not built | | | |

The P2D and window rows hold at every corner and at ss, 85 C, 1.08 V (P2D 4.298 ns after the latch edge, window 15.30 ns, INT1 settling 9.09 ns there). The other crossings are in doc/crossings.md, where int2_loop at ss, -40 C, 1.32 V finds OTA2's tail stack in triode and no common-mode margin. The planted circuit fault (int1_summing_switch) is caught by int1_settling. OTA1's supply rejection is lost through the clock levels of INT1's switches, not through OTA1 (doc/notes/ota1-psrr-lost.md), and both OTAs lack output headroom at 1.08 V (doc/notes/ota2-output-headroom.md).

Each comparator joins the drains of its latch's input pair in reset, and its preamplifier runs at 10 uA on 52 kohm loads, so that neither the latch nor the preamplifier carries the last decision into the next one (doc/notes/quant-comparator-memory.md). With these the thresholds bench passes its memory check on the schematic at every corner and sample.

On the drawn core (signoff/quantizer_core.toml), DRC and LVS pass for both cells in that CI run (strongarm 3888 um2, qladder 79269 um2) and the planted layout fault is caught by LVS. The core's thresholds bench drives the two drawn cells from the bench alone, so its row is judged on the extracted core. The ladder grid is solved for the extracted node wiring (56, 84, 163, 234, 8 + 8, 2212 unit capacitors in all). In the same CI run the extracted core reads 18.457 mV at tt and 57.129 mV at ff_hot, and stops at the memory check on D0 at ss_cold. A one-comparator design run puts the cause in the drawn comparator's floating TAIL node, which keeps about 1.05 mV of the last decision at its input at ss_cold (doc/notes/quant-comparator-memory.md, doc/notes/ladder-extracted-node-capacitance.md).

![quantizer core layout](doc/quantizer_core_layout.png)

Rows not met, and parts not built yet, are listed in signoff/pending, which CI prints.

## Setting up and running

The project needs the tools of the `chip` machine image: ngspice 45 with the kit's OSDI models, xschem, Verilator, Yosys with read_slang, OpenSTA, Python 3 with numpy and pytest, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Build everything and run the whole sign-off of both configurations (signoff/texladq.toml, kind models, and signoff/quantizer_core.toml, kind analog, for the drawn quantizer core), as CI does:

```
.ci/run
```

Run the tests of the measurement code:

```
python3 -m pytest -q tests
```

While designing, one bench at one corner: `make all && signoff sim signoff/texladq.toml BENCH --corner tt`. Runs outside CI are make targets: `make crossings` (each block's shortest bench at the crossings of the ranges, crossings/texladq_crossings.toml, results in doc/crossings.md) and `make psrr-full` (ota1_psrr over a whole tone period at eight samples and three corners, sweeps/psrr_full.toml, results in doc/notes/psrr-short-record.md). `make layout` draws the quantizer core and `make layout-png` redraws doc/quantizer_core_layout.png.

## CI time

CI aims at 30 minutes of wall time on 8 cores and at most 240 CPU-minutes, and this circuit misses both. The whole CI run of commit 042edd7 on a clean clone with an empty HOME (`time .ci/run`, both configurations side by side) took 90.9 min of wall time and 700.9 min (699.2 user, 1.7 system) of user and system time on 8 cores. The table gives the CPU of every ngspice run of that CI, from a wrapper of ngspice placed ahead of it on PATH for that run only (outside the project), summed by `python3 tools/ci_tally.py LOG`. CPU time was taken while more simulations than cores ran at once, which inflates it against a run alone. Both configurations ended on SIGNOFF OPEN. The one ota1_psrr run with an error exit is ss_cold sample 4 at the 1 ns step, which the bench then repeated at 0.25 ns (doc/notes/psrr-timestep-stop.md).

| configuration | bench | ngspice runs | runs with an error exit | corners and samples | CPU, min | longest run, min |
|---|---|---|---|---|---|---|
| texladq | dc_transfer | 15 | 0 | 3 | 253.2 | 49.7 |
| texladq | ota1_psrr | 25 | 1 | 24 | 115.5 | 15.3 |
| texladq | thresholds | 99 | 0 | 11 | 108.6 | 3.8 |
| quantizer_core | thresholds | 27 | 0 | 3 | 80.7 | 12.3 |
| texladq | modulator_sine | 1 | 0 | 1 | 34.5 | 70.0 |
| texladq | dwa_timing | 27 | 0 | 3 | 31.1 | 4.0 |
| texladq | ota_swing | 30 | 0 | 6 | 21.3 | 2.9 |
| texladq | int1_loop | 15 | 0 | 3 | 16.9 | 3.2 |
| texladq | int1_linearity | 3 | 0 | 3 | 10.2 | 3.4 |
| texladq | int2_loop | 9 | 0 | 3 | 10.1 | 3.3 |
| texladq | int1_settle | 4 | 0 | 4 | 6.5 | 1.8 |
| texladq | clock_phases | 7 | 0 | 7 | 5.4 | 0.9 |
| texladq | int1_summing_switch | 3 | 0 | 1 | 3.5 | 1.2 |
| build | dwa | 1 | 0 | 1 | 0.3 | 0.2 |
| pytest | tests | 10 | 0 | 8 | 0.0 | 0.0 |
| all | | 276 | 1 | | 697.8 | |

dc_transfer releases the reset after 8 cycles in place of 16, once x1's common mode is within 1 mV of its final level at tt (0.8 mV). A 40-cycle profile of its deck at tt, run with about seven other simulations on the machine, cost 7.9 s of CPU a running clock and 9 s a reset clock (with the supply ramp). The time points of a clock gather at the clock's rising edge (about 70) and around the latch and P2D edges (about 110), and most of the rest are set by the 1 ns maximum step, where a 2 ns step saved 8% of the points and no CPU. Looser tolerances either stop on a time step or lose comparator decisions, and a ladder of merged capacitors saved 9% of the CPU of a thresholds round but changes what the unit array's mismatch means, so it is not used (doc/notes/whole-circuit-tolerances.md). The CI budget stands in signoff/pending as ci_time.

## Layout of the repository

| folder | content |
|---|---|
| xschem/ | leaf schematics and their generators |
| spice/ | int1, int2, quantizer and texladq_core, hand-written |
| layout/ | the Magic script that draws the quantizer core (ladder and comparator cells) |
| rtl/ | the DWA and its d_cosim wrapper |
| benches/ | ngspice decks and the Python that measures them |
| python/texladq/ | measurement code (spectra, sinc filters, tone fits, edges, phase margin, thresholds) |
| tests/ | pytest tests, inputs written by the project in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| crossings/, sweeps/ | configurations of the longer runs outside CI |
| tools/ | schematic, layout and picture helpers |
| doc/ | block references, the design review and notes on each design failure |
