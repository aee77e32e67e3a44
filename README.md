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

The figures below are from the schematic (xschem leaves with junction areas and estimated wire loads), each from single `signoff sim` runs of its bench on the circuit of commit 2da84b3 or of the block commits merged into it, unless the row says otherwise. The quantizer core is drawn and passes DRC and LVS, but the models configuration still simulates its schematics, because the drawn core misses its threshold row and the routes between ladder and comparators are not drawn (signoff/pending). The real-number model is not built yet. The whole CI run of commit 8ecff23 (below) did not finish before these figures were written, so the whole-circuit rows of this circuit (main_dc, main_sine, power) have no figure here yet.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| threshold_error (worst of eight, input-referred) | 60 mV | 2.64 mV | 9.67 mV | 4.98 mV | thresholds |
| threshold_error_mismatch (worst of 8 samples at tt) | 60 mV | 26.66 mV | | | thresholds |
| dwa_valid (latch edge to DWA output, 2 mV through the ladder) | 4.0 ns | 1.258 ns | 2.046 ns | 0.885 ns | dwa_timing |
| int1_settling (0.1%, step after nine balanced cycles) | 15 ns | 6.20 ns | 13.64 ns | 5.73 ns | int1_settle |
| int1_pm_dm, int1_pm_cm (worst of three configurations) | 55, 45 deg | 72.0, 98.2 | 80.2, 102.3 | 71.3, 98.4 | int1_loop |
| int2_pm_dm, int2_pm_cm (worst of two configurations, commit b277f6d) | 55, 45 deg | 92.9, 58.9 | 76.1, 79.7 | 85.1, 63.5 | int2_loop |
| ota1_psrr (worst of 8 samples, 60-cycle record) | 55 dB | 56.72 dB (CI run of 8ecff23) | 50.28 dB, not met | 53.71 dB, not met | ota1_psrr |
| ota1_psrr_stretch | 65 dB | not met | not met | not met | ota1_psrr |
| int1_hd3 (project row) | -80 dBc | -80.79 dBc | -91.24 dBc | -81.44 dBc | int1_linearity |
| int1_end_error (project row) | 0.1 % | 0.0021 % | 0.0264 % | 0.0007 % | int1_settle |
| ota1_gain_drop, ota2_gain_drop at 1.08 V, -40 C (project rows; OTA2 from commit 6b67b08) | 6 dB | 7.64, 13.42 dB, not met | 6.35, 13.73 dB, not met | 9.43, 13.25 dB, not met | ota_swing |
| ota2_loop_cm at 1.08 V, -40 and 85 C (project row, commit 6b67b08, tt from b277f6d) | 0.59 to 0.61 V | 0.5996, 0.5982 V | 0.6061, 0.6053 V | 0.5957, 0.5925 V | ota_swing |
| sndr, model_agreement | 72 dB, 0.5 %FS | model not built | | | |

The ss_cold and ff_hot PSRR figures come from `make psrr-full` (the 60-cycle fit of the whole-period record, which is the same record as the bench's up to its end) on commit 2da84b3; the whole-period fit reads 51.21 and 53.75 dB on the same samples. The mismatch samples of the thresholds bench read 18.46, 20.80, 20.22, 10.25, 13.18, 12.01, 16.11 and 26.66 mV. At ss, 85 C, 1.08 V with wcs passives P2D rises 4.30 ns after the latch edge (limit 4.5 ns), the INT1 window is 15.30 ns, and INT1 settles in 9.13 ns; the other crossings are in doc/crossings.md.

On the drawn core (signoff/quantizer_core.toml), DRC and LVS pass for both cells (strongarm 4114 um2, qladder 79269 um2) and the planted layout fault is caught by LVS. The core's thresholds bench drives the two drawn cells from the bench alone, so the threshold row is judged on the extracted core. The ladder grid is now solved for the extracted node wiring (56, 84, 163, 234, 8 + 8, 2212 unit capacitors in all), which the schematic also carries as wire loads: the core bench reads 2.05 mV at tt on the schematic, while on the extracted core at tt and on the schematic at ss_cold the bench stops at its memory check on D0 (doc/notes/ladder-extracted-node-capacitance.md, doc/notes/quant-comparator-memory.md).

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

CI aims at 30 minutes of wall time on 8 cores and at most 240 CPU-minutes, and this circuit misses both. The whole CI run of commit 8ecff23 on a clean clone with an empty HOME (`time .ci/run`, both configurations side by side, up to 23 simulations sharing the 8 cores) had run 47 minutes when this was written and had not finished, so no total is given. Its per-run figures so far, as CPU time of single ngspice runs:

| bench | corners | samples | runs | CPU per run | CPU in all |
|---|---|---|---|---|---|
| dc_transfer (five parallel runs of 152 clocks, whole circuit) | 3 | 0 | 15 | more than 17 min | more than 255 min |
| modulator_sine (280 clocks, whole circuit) | tt | 0 | 1 | more than 17 min | more than 17 min |
| ota1_psrr (100 clocks, INT1, INT2, clkgen) | 3 | 8 at each | 24 | about 5 min (tt, 823 to 908 s of wall time at about a third of a core) | about 120 min |

From single runs on a loaded machine: thresholds 7 to 9 min a run (11 runs, and 3 more in the core's configuration), dwa_timing 7 to 9 min (3), int1_loop about 4 min (3), int2_loop about 2 min (3), ota_swing about 3 min (6), int1_linearity about 3 min (3), int1_settle 1.5 min (6), clock_phases under 1 min (7). The whole-circuit runs cost about twice their clock count at the first circuit's 3.3 s a clock: the ladder is now 1372 unit capacitors, each with the kit's series resistor and inner node, and every comparator has a preamplifier. KLU halves the matrix work of these runs (doc/notes/whole-circuit-solver.md), and a looser relative tolerance stopped on a time step (doc/notes/whole-circuit-reltol.md). The CI budget stands in signoff/pending as ci_time.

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
