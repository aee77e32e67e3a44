# Amplifiers and bias

OTA1 and OTA2 are fully differential folded cascodes with NMOS inputs and a switched-capacitor common-mode feedback. The bias cell turns the 20 uA bench current into four gate lines shared by both OTAs. All three cells are xschem schematics written by xschem/generate.py, which holds every size with its reason. Figures below are from the schematic.

## Ports

| cell | pins, in order |
|---|---|
| bias | VDD VSS IBIAS VBP VBPC VBNC VBN |
| ota1, ota2 | VDD VSS INP INN OUTP OUTN VCM P1 P1B P2 P2B VBP VBPC VBNC VBN |

OUTP - OUTN = A (INP - INN). The output common mode is set to VCM.

## Bias

IBIAS sinks into a diode NMOS unit. Two NMOS mirrors feed the PMOS diode (VBP) and the PMOS cascode stack (VBPC), and two PMOS mirrors feed the NMOS diode (VBN) and the NMOS cascode stack (VBNC). Each stack is a cascode-density diode over a narrow long device in triode, which leaves about 0.25 V across the OTA's current sources. There is no self-biased loop, so no start-up circuit is needed. The cell draws five branches of 20 uA, the bench current included.

The unit current sources are nmos 4u/1u and pmos 20u/1u per 20 uA. Every tail, source and sink in the OTAs is an integer number of these units.

## OTA core

| device | OTA1 | OTA2 | note |
|---|---|---|---|
| tail (VBN) | 6 units, 120 uA | 12 units, 240 uA | |
| input pair | 30u/0.5u | 48u/0.3u | weak inversion; OTA2 short to keep the summing node light |
| PMOS sources (VBP) | 5 units, 100 uA | 8 units, 160 uA | tail/2 plus the branch |
| PMOS cascodes (VBPC) | 20u/0.3u | 20u/0.3u | |
| NMOS cascodes (VBNC) | 10u/1u | 10u/1u | |
| sinks (CMC) | 2 units, 40 uA | 2 units, 40 uA | gates driven by the CMFB |

Every transistor is split into fingers of at most 5u (see doc/notes/wide_single_finger.md).

## Common-mode feedback

Two sense capacitors Cc join OUTP and OUTN to the sink gates (CMC). Two refresh capacitors Cs sample VCM - VBN in one phase and sit across Cc in the other, so in steady state the output common mode equals VCM when the sinks carry their nominal current at VBN. OTA1 refreshes in phase 1, so the refresh capacitors never load its integrating phase. OTA2 refreshes in phase 2, away from the ladder load of phase 1. The output-side gates are transmission gates and the CMC-side gates NMOS alone, since those nodes sit near 0.4 V.

| item | OTA1 | OTA2 |
|---|---|---|
| Cc (cap_cmim 5u x 5u) | 41 fF | 41 fF |
| Cs | 41 fF (5u x 5u) | 109 fF (8u x 8u) |
| gates | 1u NMOS, 2u PMOS, L = 0.13u | same |

## Device count

| cell | transistors | cap_cmim | wire loads |
|---|---|---|---|
| bias | 11 | 0 | 0 |
| ota1 | 23 (11 core, 12 CMFB gates) | 4 | 5 |
| ota2 | 23 (11 core, 12 CMFB gates) | 4 | 5 |

## Loop benches

int1_loop and int2_loop are one command bench, benches/loop_pm.py, run with int1 or int2. It builds both integrators from spice/int1.spice and spice/int2.spice with the bias cell and a ladder stand-in on q (a phase-1 transmission gate and 1.3 pF a side), so each OTA sees its real switches, capacitors and next stage.

A clocked transient of 16 periods (two of them in reset) with bench-driven phases through 50 ohm and 100 ps edges gives the state of every capacitor. Each frozen configuration is then an AC run with static phase levels. The charge of each integrating capacitor (Ci1, Ci2) and each CMFB sense capacitor (Cc) is kept by an inductor of 1e12 H in series with a source equal to that capacitor's voltage in the transient, placed across the capacitor. The DAC bottom plates, which float in the third state of OTA1, are held to their transient voltage by the same inductor to ground. These fixtures resonate with their capacitors below 1 Hz and the sweep starts at 1 kHz. Inductors are used instead of 1 Tohm resistors because a resistor to a fixed voltage leaves the capacitive DM and CM loops open at DC, so the operating point would run to a rail. Across the capacitor, the inductor closes both loops at DC at exactly the transient's state. The bench fails if the AC operating point's output common mode is more than 10 mV from the transient's.

The DM loop is broken at the OTA output pins, between the cell's own output (with Cc and the CMFB gates) and the external load. The CM loop is broken between CMC and the sink gates. For the break the bench rewrites its copy of the cell netlist so the outputs become OUTPD/OUTND and the sink gates CMG inside the cell, and reconnects them through Tian probes at top level. The loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2) from a voltage- and a current-injection run (python/texladq/loopgain.py). The phase margin is the worst over every unity crossing, and the figure printed is the worst over the configurations. The open-loop gain in place is T divided by the feedback factor measured from the loaded output to the OTA inputs, and gbw is its unity frequency with the real load.

| configuration | phases high | sampled |
|---|---|---|
| int1 phase1 | P1, P1E, PS | 0.1 ns before P1E falls |
| int1 third | P2 | 0.2 ns before P2D rises |
| int1 phase2 | P2, P2D | 0.2 ns before P2 falls |
| int2 phase1 | P1, P1E, PS | as int1 |
| int2 phase2 | P2, P2D | as int1 |

## Results

Run with `signoff sim signoff/amp.toml int1_loop --corner CORNER --samples 0` (and int2_loop), method=gear, reltol=1e-4. Frequencies are the loop's unity crossing. Blank cells were not kept from the run. The int1 runs used the first ladder stand-in (see doc/notes/wide_single_finger.md), which reaches OTA1 only through Cf1 into OTA2's virtual ground.

### OTA1 in INT1

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| open-loop gain in place | 51.2 dB | 50.0 dB | 52.2 dB |
| phase1: beta, crossover, DM PM, CM PM | 0.67, 204 MHz, 83.4, 95.2 | 0.68, 406 MHz, 83.7, 98.8 | 0.64, 192 MHz, 78.7, 95.7 |
| third: beta, crossover, DM PM, CM PM | 0.50, 258 MHz, 74.1, 94.6 | 0.52, 505 MHz, 60.8, 108.7 | 0.38, 240 MHz, 71.9, 94.7 |
| phase2: beta, crossover, DM PM, CM PM | 0.37, 152 MHz, 87.0, 93.3 | 505 MHz, 61.6, 113.5 | 0.33, 146 MHz, 81.3, 93.0 |
| gbw with the phase-2 load | 365 MHz | | 358 MHz |
| pm_dm_deg, pm_cm_deg | 74.07, 93.33 | 60.83, 98.75 | 71.88, 92.96 |

At ss_cold the phase-2 crossover equals the third state's because the summing-node switches of int1.spice barely conduct there (see doc/notes/wide_single_finger.md), so those columns describe the circuit as it is drawn now, not as intended.

### OTA2 in INT2

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| open-loop gain in place | 53.4 dB | 50.9 dB | 55.5 dB |
| phase1: beta, crossover, DM PM, CM PM | 0.24, 56.5 MHz, 94.3, 100.7 | 0.24, 82.0 MHz, 128.3, 107.2 | 0.22, 54.8 MHz, 89.3, 100.0 |
| phase2: beta, crossover, DM PM, CM PM | 0.21, 235 MHz, 87.1, 81.2 | 0.22, 548 MHz, 70.4, 87.4 | 0.19, 194 MHz, 79.2, 84.6 |
| pm_dm_deg, pm_cm_deg | 87.15, 81.17 | 70.39, 87.41 | 79.19, 84.55 |

The tt and ss_cold columns are from the bench with the corrected ladder stand-in, the ff_hot column from the first one. At ss_cold the stand-in's gate resistance adds a zero to the phase-1 loop (hence 128 degrees), and the 4u/8u gates of Cs2 in int2.spice conduct weakly in phase 2, which lightens the summing node and raises that crossover.

The phase-1 crossover of 56.5 MHz at tt gives a time constant of 2.8 ns, so q settles to 1% in about 13 ns of the 16 ns allowed, before slewing.

### Idle current

From the transient, averaged over the last four periods (int1 and int2 include their switches, which draw no static current).

| supply | tt | ss_cold | ff_hot |
|---|---|---|---|
| int1 (OTA1) | 239 uA | 210 uA | 267 uA |
| int2 (OTA2) | 339 uA | 307 uA | 365 uA |
| bias | 87 uA | 79 uA | 92 uA |
| IBIAS | 20 uA | 20 uA | 20 uA |

At tt, 1.2 V this is 0.29 mW for OTA1, 0.41 mW for OTA2 and 0.13 mW for the bias, 0.82 mW in all against 1.0 mW budgeted for the three.

## Open items

The DC gain is below the 60 dB aim (doc/notes/dc_gain_shortfall.md). Output swing at 1.08 V and the int1_settle and ota1_psrr benches have not been run on these cells.
