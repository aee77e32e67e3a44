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

RESULTS_TABLE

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

CI_TABLE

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
