# texladq

texladq is a second-order, nine-level switched-capacitor delta-sigma modulator for the baseband of a narrowband IoT receiver, on IHP SG13G2. It samples at 25.6 MHz with an oversampling ratio of 64 (200 kHz band), has a 1.2 Vpp differential full scale and runs from 1.08 to 1.32 V over -40 to 85 C. Its quantizer is a capacitive ladder with eight StrongARM comparators sharing one zero threshold, and the feedback DAC is an eight-unit cap_cmim array whose units are rotated by data-weighted averaging. Clock, references and the 20 uA bias current come from outside.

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

Every figure below comes from the schematic (xschem leaves with junction areas and estimated wire loads), from the run named in the last column. Nothing is drawn yet, and the real-number model is not built yet.

| row | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| threshold_error (worst of eight, input-referred) | 60 mV | 9.67 mV | 26.66 mV | 7.32 mV | thresholds |
| threshold_error_mismatch (8 samples at tt) | 60 mV | 70.0 mV, not met (sample 1) | | | thresholds, samples |
| dwa_valid (latch edge to DWA output at 2 mV) | 4.0 ns | 1.22 ns | 2.02 ns | 0.86 ns | dwa_timing |
| int1_settling (0.1%, final value from a stretched phase 2) | 15 ns | 7.40 ns | 14.12 ns | 6.37 ns | int1_settle |
| int1_pm_dm, int1_pm_cm (worst of three configurations) | 55, 45 deg | 71.8, 93.3 | 81.8, 97.7 | 70.3, 93.0 | int1_loop |
| int2_pm_dm, int2_pm_cm (worst of two configurations) | 55, 45 deg | 87.2, 81.3 | 73.3, 86.8 | 79.0, 84.3 | int2_loop |
| ota1_psrr (worst of 8 samples) | 55 dB | 71.6 dB on sample 1 alone | | | ota1_psrr |
| power | 2.0 mW | 0.933 mW | | | modulator_sine |
| main_sine (sinc3 tracking error) | 0.5 %FS | 0.012 %FS | | | modulator_sine |
| main_dc (worst 128-cycle average) | 1.0 %FS | | | | dc_transfer |
| sndr, model_agreement | 72 dB, 0.5 %FS | model not built | | | |

The P2D margin over the DWA output is 1.74 ns at tt, 2.00 ns at ss_cold and 1.53 ns at ff_hot (at least 0.5 ns), and P2D rises 2.95, 4.03 and 2.40 ns after the latch edge (at most 4.5 ns). These come from dwa_timing, which simulates clkgen and the eight comparators at 2 mV and adds the DWA's worst path from OpenSTA (sg13g2_stdcell typical library at tt, the slow 1.08 V, 125 C library at ss_cold, the fast 1.32 V, -40 C library at ff_hot, each with a 5% derate). The nominal ota1_psrr run reads 119 dB because the circuit is symmetric without mismatch; the row judges the samples. Empty cells were not run before the CI run recorded below.

Rows not met, and parts not built yet, are listed in signoff/pending, which CI prints.

## Setting up and running

The project needs the tools of the `chip` machine image: ngspice 45 with the kit's OSDI models, xschem, Verilator, Yosys with read_slang, OpenSTA, Python 3 with numpy and pytest, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Build everything and run the whole sign-off, as CI does:

```
.ci/run
```

Run the tests of the measurement code:

```
python3 -m pytest -q tests
```

While designing, one bench at one corner: `make all && signoff sim signoff/texladq.toml BENCH --corner tt`.

## CI time

CPU times per run below were measured on single design runs of each bench (`signoff sim`, one ngspice thread, on this machine while other runs shared it), not yet in a whole CI run.

| bench | corners | samples | runs | CPU per run | CPU in all |
|---|---|---|---|---|---|
| dc_transfer (696 clocks, whole circuit) | 3 | 0 | 3 | about 55 min (from the 280-clock run) | 165 min |
| modulator_sine (280 clocks, whole circuit) | tt | 0 | 1 | 21 min | 21 min |
| startup (50 clocks, whole circuit) | 3 | 0 | 3 | 8.7 min at tt with the earlier tolerances | 26 min |
| ota1_psrr (187 clocks, INT1, INT2, clkgen) | 3 | 8 | 27 | 7.1 min | 192 min |
| thresholds (105 clocks in rounds, quantizer and clkgen) | 3 | 8 at tt | 11 | 4 to 5 min | 50 min |
| int1_loop, int2_loop | 3 | 0 | 6 | 1.5 min | 9 min |
| int1_settle | 3 | 0 | 3 | 2 min | 6 min |
| dwa_timing, comparator_delay, clock_phases | 3 | 0 | 9 | 1 to 4 min | 20 min |

The sum, about 490 CPU minutes, is about 61 minutes on 8 cores, and the longest single run (dc_transfer at ss_cold) sets a floor near an hour, so CI takes about twice its 30-minute aim. The 50-clock whole-circuit run (startup bench) took 519 s of CPU at tt with gear and the default tolerances, before the decks moved to the looser set of doc/notes/transient-step-cap.md, which halved a 24-clock run. The 50-clock run at ss_cold has not been timed yet.


## Layout of the repository

| folder | content |
|---|---|
| xschem/ | leaf schematics and their generators |
| spice/ | int1, int2, quantizer and texladq_core, hand-written |
| rtl/ | the DWA and its d_cosim wrapper |
| benches/ | ngspice decks and the Python that measures them |
| python/texladq/ | measurement code (spectra, sinc filters, tone fits, edges, phase margin, thresholds) |
| tests/ | pytest tests, inputs written by the project in tests/cases/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | block references, the design review and notes on each design failure |
