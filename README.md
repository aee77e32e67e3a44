# texladq

texladq is a second-order, nine-level switched-capacitor delta-sigma modulator for the baseband of a narrowband IoT receiver, on IHP SG13G2. It samples at 25.6 MHz with an oversampling ratio of 64 (200 kHz band), has a 1.2 Vpp differential full scale and runs from 1.08 to 1.32 V over -40 to 85 C. Its quantizer is a capacitive ladder with eight comparators (a static PMOS preamplifier ahead of a StrongARM latch) sharing one zero threshold, and the feedback DAC is an eight-unit cap_cmim array whose units are rotated by data-weighted averaging. Clock, references and the 20 uA bias current come from outside. RSTN must be held low at power-up until VDD, the references, IBIAS and CLK are steady, and then for at least 16 clock periods, as in the startup bench (benches/startup.sp). With RSTN held high from power-up the integrators stay saturated and the modulator does not start.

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

The figures below are from the whole CI runs of commits 343ad57 and 353d990 on a clean clone (`.ci/run`, both configurations), which read the same figure for every row that both measured. That of 343ad57 had no value for int1_loop at ss_cold, and that of 353d990 none for ota_swing at ff, -40 C, 1.08 V, each a deck that found no starting point (doc/notes/loop-start-klu.md); the int1_loop row and that ota_swing point are from the bench runs after the fix. The ladder and the comparators are simulated from their merged extraction (doc/layout.md) in every bench that carries them, and the other blocks from their xschem schematics with junction areas and estimated wire loads. signoff prints these rows as met or missed "on the schematic", because each bench also carries blocks that are not drawn. The real-number model is not built yet.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| main_dc (worst 128-cycle average of five DC inputs) | 1 %FS | 0.0977 %FS | 0.0977 %FS | 0.1953 %FS | dc_transfer |
| main_sine, power | 0.5 %FS, 2 mW | 0.0113 %FS, 1.173 mW | | | modulator_sine |
| threshold_error (worst of eight, input-referred, extracted core) | 60 mV | 7.324 mV | 9.082 mV | 11.426 mV | thresholds |
| threshold_error_mismatch (worst of 8 samples at tt, extracted core) | 60 mV | 36.035 mV (sample 4; 10.254 mV at best) | | | thresholds |
| quantizer_core threshold_error (the drawn core alone) | 60 mV | 5.566 mV | 7.910 mV | 15.527 mV | thresholds (core) |
| dwa_valid (latch edge to DWA output, 2 mV through the extracted ladder) | 4.0 ns | 1.747 ns | 2.956 ns | 1.206 ns | dwa_timing |
| comparator_delay (project row, extracted comparator from 50 ohm) | 2.0 ns | 1.112 ns | 1.921 ns | 0.774 ns | comparator_delay |
| int1_settling (0.1%, step after nine balanced cycles) | 15 ns | 6.15 ns | 13.57 ns | 5.71 ns | int1_settle |
| int1_pm_dm, int1_pm_cm (worst of three configurations) | 55, 45 deg | 72.0, 98.0 | 79.6, 98.7 | 71.3, 98.7 | int1_loop |
| int2_pm_dm, int2_pm_cm (worst of two configurations) | 55, 45 deg | 91.1, 64.0 | 105.5, 71.9 | 87.4, 70.2 | int2_loop |
| ota1_psrr (worst of 8 samples, 60-cycle record) | 55 dB | 55.71 dB | 50.66 dB (sample 3), not met | 53.55 dB (sample 4), not met | ota1_psrr |
| ota1_psrr_stretch | 65 dB | not met | not met | not met | ota1_psrr |
| int1_hd3 (project row) | -80 dBc | -80.90 dBc | -90.61 dBc | -81.46 dBc | int1_linearity |
| int1_end_error (project row) | 0.1 % | 0.0006 % | 0.0251 % | 0.0009 % | int1_settle |
| ota1_gain_drop at 1.08 V, -40 and 85 C (project row) | 6 dB | 5.89, 12.22 dB | 4.99, 11.78 dB | 7.20, 12.58 dB, not met | ota_swing |
| ota2_gain_drop at 1.08 V, -40 and 85 C (project row) | 6 dB | 13.41, 16.53 dB | 13.69, 16.75 dB | 13.24, 16.45 dB, not met | ota_swing |
| ota1_loop_cm at 1.08 V, -40 and 85 C (project row) | 0.59 to 0.61 V | 0.6037, 0.6043 V | 0.6030, 0.6058 V | 0.6100, 0.6062 V | ota_swing |
| ota2_loop_cm at 1.08 V, -40 and 85 C (project row) | 0.59 to 0.61 V | 0.5993, 0.5980 V | 0.6058, 0.6066 V | 0.5956, 0.5931 V | ota_swing |
| sndr, model_agreement | 72 dB, 0.5 %FS | model not built | | | |

The P2D, window, gap and early-lead rows hold at every corner and at their crossings (P2D 4.298 ns after the latch edge and a window of 15.30 ns at ss, 85 C, 1.08 V, a least gap of 0.321 ns and a lead of 0.330 ns at ff, -40 C, 1.32 V). The other crossings are in doc/crossings.md, where int2_loop at ss, -40 C, 1.32 V finds OTA2's tail stack in triode and no common-mode margin. The planted circuit fault (int1_summing_switch) is caught by int1_settling, and the planted layout fault (missing_topvia) by LVS of qladder. OTA1's supply rejection is lost through the clock levels of INT1's switches, not through OTA1 (doc/notes/ota1-psrr-lost.md), and both OTAs lack output headroom at 1.08 V (doc/notes/ota2-output-headroom.md).

## Quantizer core

The quantizer core is drawn in Magic from the schematics (layout/, doc/layout.md) and signed off by its own configuration, signoff/quantizer_core.toml, which ended on SIGNOFF PASS in that CI run: DRC and LVS pass for both cells and the core's threshold row holds on the extracted ladder and comparators at every corner.

| cell | area | drawn as | figures of the extraction |
|---|---|---|---|
| strongarm | 2439 um2, 28.1 um wide | one cluster mirrored about one axis, preamplifier above the latch and SR latch | OP and OM 9.7 fF each, decision at 2 mV in 1.921 ns at ss_cold, systematic offset -0.09 to -0.32 mV |
| qladder | 39098 um2 | both pairs mirrored about the axis, each node joined in a channel above its comparator, which carries only the node's two routes | 46 to 80 fF a node, node gains 0.673, 0.461, 0.375 and 0.334, referral of an offset 2.97 to 5.99 |

The ladder's grid is (56, 60, 108, 149, 7 + 7), 1524 unit capacitors, solved on its own extraction (doc/notes/ladder_grid.md). The node routes end above the comparators' input columns, and the floorplan joins them, but the supply, clock, bias and output wiring between the cells is not drawn, so the assembled core is not checked as one cell (signoff/pending, quantizer_core_routes).

![quantizer core layout](doc/quantizer_core_layout.png)

Rows not met, and parts not built yet, are listed in signoff/pending, which CI prints.

## Setting up and running

The project needs the tools of the `chip` machine image: ngspice 45 with the kit's OSDI models, xschem, Verilator, Yosys with read_slang, OpenSTA, Python 3 with numpy and pytest, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Build everything and run the whole sign-off of both configurations, one after the other (signoff/texladq.toml, kind models, and signoff/quantizer_core.toml, kind analog, for the drawn quantizer core), as CI does:

```
.ci/run
```

Run the tests of the measurement code:

```
python3 -m pytest -q tests
```

While designing, one bench at one corner: `make all && signoff sim signoff/texladq.toml BENCH --corner tt`. Runs outside CI are make targets: `make crossings` (each block's shortest bench at the crossings of the ranges, crossings/texladq_crossings.toml, results in doc/crossings.md) and `make psrr-full` (ota1_psrr over a whole tone period at eight samples and three corners, sweeps/psrr_full.toml, results in doc/notes/psrr-short-record.md). `make layout` draws the quantizer core and `make layout-png` redraws doc/quantizer_core_layout.png.

## CI time

CI must take at most 60 minutes of wall time on 8 cores. It keeps one ngspice run a core: the configurations run one after the other, signoff starts as many bench runs as there are cores, and dc_transfer runs its five inputs one after the other (doc/notes/ci-bench-timeouts.md). The whole CI run of commit 353d990 on a clean clone with an empty HOME (`time .ci/run`) took 56.9 min of wall time and 376.3 min (375.2 user, 1.1 system) of user and system time, and that of commit 343ad57 49.9 min and 319.4 min. Both ended on SIGNOFF FAIL for the models configuration, each on one run with no starting point (Results), and on SIGNOFF PASS for the quantizer core. The table gives every ngspice run of the CI run of 353d990, from a wrapper of ngspice placed ahead of it on PATH for that run only (outside the project) that logs each run's CPU, elapsed time and start, summed by `python3 tools/ci_tally.py LOG`. At most 8 ngspice runs were alive at once. A bench run's time-out is at least twice its longest bench run there (dc_transfer 150 min against 53.3, modulator_sine 90 against 17.0). The error exit of ota1_psrr is ss_cold sample 4 at the 1 ns step, which the bench repeats at 0.25 ns (doc/notes/psrr-timestep-stop.md), and that of ota_swing is the run at ff, -40 C.

| configuration | bench | ngspice runs | runs with an error exit | corners and samples | CPU, min | longest run, min | longest bench run, min |
|---|---|---|---|---|---|---|---|
| texladq | dc_transfer | 15 | 0 | 3 | 153.9 | 12.4 | 53.3 |
| texladq | thresholds | 99 | 0 | 11 | 64.5 | 5.9 | 11.8 |
| texladq | ota1_psrr | 25 | 1 | 24 | 54.4 | 2.8 | 3.7 |
| texladq | dwa_timing | 27 | 0 | 3 | 29.6 | 6.1 | 17.5 |
| texladq | ota_swing | 26 | 1 | 6 | 17.0 | 6.9 | 7.7 |
| texladq | modulator_sine | 1 | 0 | 1 | 16.9 | 17.0 | 17.0 |
| texladq | int1_loop | 15 | 0 | 3 | 9.2 | 1.6 | 3.2 |
| quantizer_core | thresholds | 27 | 0 | 3 | 6.7 | 0.6 | 2.4 |
| texladq | int1_linearity | 3 | 0 | 3 | 5.9 | 2.2 | 2.2 |
| texladq | int2_loop | 9 | 0 | 3 | 5.3 | 1.7 | 1.8 |
| texladq | int1_settle | 4 | 0 | 4 | 4.3 | 1.3 | 1.3 |
| texladq | clock_phases | 7 | 0 | 7 | 3.9 | 0.6 | 0.6 |
| texladq | int1_summing_switch | 3 | 0 | 1 | 2.5 | 0.9 | 0.9 |
| texladq | comparator_delay | 3 | 0 | 3 | 0.3 | 0.1 | 0.1 |
| build | dwa | 1 | 0 | 1 | 0.1 | 0.1 | 0.1 |
| pytest | tests | 10 | 0 | 8 | 0.0 | 0.0 | 0.0 |
| all | | 275 | 2 | | 374.6 | | |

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
