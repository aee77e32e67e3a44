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

Every figure below comes from the schematic (xschem leaves with junction areas and estimated wire loads), read from the whole CI run of commit e61ce5d on a clean clone (`.ci/run`, `signoff run signoff/texladq.toml`, build/signoff/texladq/spec/values.csv), which ended on SIGNOFF OPEN. Nothing is drawn yet, and the real-number model is not built yet. 0.0977 %FS is one LSB step in a 128-cycle average (1.17 mV), the resolution of that figure.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| threshold_error (worst of eight, input-referred) | 60 mV | 9.67 mV | 26.66 mV | 7.32 mV | thresholds |
| threshold_error_mismatch (worst of 8 samples at tt) | 60 mV | 70.0 mV, not met | | | thresholds |
| dwa_valid (latch edge to DWA output at 2 mV) | 4.0 ns | 1.22 ns | 2.02 ns | 0.86 ns | dwa_timing |
| int1_settling (0.1%, final value from a stretched phase 2) | 15 ns | 7.40 ns | 14.12 ns | 6.37 ns | int1_settle |
| int1_pm_dm, int1_pm_cm (worst of three configurations) | 55, 45 deg | 71.8, 93.3 | 81.8, 97.7 | 70.3, 93.0 | int1_loop |
| int2_pm_dm, int2_pm_cm (worst of two configurations) | 55, 45 deg | 87.2, 81.3 | 73.3, 86.8 | 79.0, 84.3 | int2_loop |
| ota1_psrr (worst of 8 samples) | 55 dB | 61.1 dB | 58.4 dB | 62.3 dB | ota1_psrr |
| ota1_psrr_stretch | 65 dB | 61.1 dB, not met | 58.4 dB, not met | 62.3 dB, not met | ota1_psrr |
| power | 2.0 mW | 0.930 mW | | | modulator_sine |
| main_sine (sinc3 tracking error) | 0.5 %FS | 0.0081 %FS | | | modulator_sine |
| main_dc (worst 128-cycle average) | 1.0 %FS | 0.0977 %FS | 0.0977 %FS | 0.0977 %FS | dc_transfer |
| sndr, model_agreement | 72 dB, 0.5 %FS | model not built | | | |

The mismatch samples of the thresholds bench read 70.0, 36.6, 40.7, 32.5, 36.6, 22.6, 50.1 and 24.9 mV (samples 1 to 8). The P2D margin over the DWA output is 1.81 ns at tt, 2.13 ns at ss_cold and 1.59 ns at ff_hot (at least 0.5 ns), and P2D rises 3.03, 4.15 and 2.45 ns after the latch edge (at most 4.5 ns), in the same CI run; the dwa_timing deck loads clkgen with the ladder's clock gates as estimated loads. dwa_timing simulates clkgen and the eight comparators at 2 mV and adds the DWA's worst path from OpenSTA (sg13g2_stdcell typical library at tt, the slow 1.08 V, 125 C library at ss_cold, the fast 1.32 V, -40 C library at ff_hot, each with a 5% derate). The startup bench, which CI does not run (50 clocks from the supply ramp, u = 0.15 V, single runs of `signoff sim`), reads the input back within 0.0001 %FS over its last 16 clocks at tt and ss_cold, with x1's output common mode 43 mV (tt) and 32 mV (ss_cold) off VCM. A nominal ota1_psrr run without mismatch (a design run, not part of CI) reads 119 dB because the circuit is symmetric without mismatch; the row judges the samples.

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

Measured in the whole CI run of commit e61ce5d on a clean clone with an empty HOME, on this machine's 8 cores with nothing else running. signoff ran up to eight simulations at a time, one ngspice thread each, so the wall time of each run below (from the first to the last file of its run folder) stands in for its CPU time, which was not measured run by run.

| bench | corners | samples | runs | time per run | time in all |
|---|---|---|---|---|---|
| dc_transfer (696 clocks, whole circuit) | 3 | 0 | 3 | 37.7 to 39.6 min | 116 min |
| ota1_psrr (187 clocks, INT1, INT2, clkgen) | 3 | 8 at each | 24 | 4.3 min (tt) to 5.8 min (ss_cold) | 121 min |
| thresholds (105 clocks in rounds, quantizer and clkgen) | 3 | 8 at tt | 11 | 2.5 to 2.8 min | 28 min |
| modulator_sine (280 clocks, whole circuit) | tt | 0 | 1 | 17.5 min | 17.5 min |
| dwa_timing | 3 | 0 | 3 | 1.0 min | 2.9 min |
| int1_loop, int2_loop | 3 | 0 | 6 | 0.7 min | 4.2 min |
| int1_settle | 3 | 0 | 3 | 0.6 min | 1.9 min |

The whole run took 59.4 minutes of wall time and 291 minutes of user CPU (`time .ci/run`), against the 30-minute aim, which it misses. signoff takes the rows in order, so the whole-circuit runs start only once every block-bench run has been started, 19 minutes after the first simulation, and the longest dc_transfer run (39.6 min) sets the end, 59.3 minutes after the first simulation. dc_transfer and the mismatch samples of ota1_psrr take four fifths of the CPU. The benches clock_phases, startup and comparator_delay are in the configuration but no row uses them, so CI does not run them. The 50-clock whole-circuit run (startup bench, from the supply ramp) took 292 s of CPU at tt and 342 s at ss_cold in single runs (`signoff sim`, while other runs shared the machine).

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
