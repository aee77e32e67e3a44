# Amplifiers and bias

OTA1 and OTA2 are fully differential folded cascodes with NMOS inputs and a switched-capacitor common-mode feedback. The bias cell turns the 20 uA bench current into four gate lines shared by both OTAs. All three cells are xschem schematics written by xschem/generate.py, which holds every size with its reason. Figures below are from the schematic.

## Ports

| cell | pins, in order |
|---|---|
| bias | VDD VSS IBIAS VBP VBPC VBNC VBN |
| ota1, ota2 | VDD VSS INP INN OUTP OUTN VCM P1 P1B P2 P2B VBP VBPC VBNC VBN |

OUTP - OUTN = A (INP - INN). The output common mode is set to VCM.

## Bias

IBIAS sinks into a diode NMOS unit. Two NMOS mirrors feed the PMOS reference (VBP) and the PMOS cascode stack (VBPC), and two PMOS mirrors feed the NMOS reference (VBN) and the NMOS cascode stack (VBNC). Each stack is a cascode-density diode over a narrow long device in triode, which leaves about 0.2 V across the OTA's current sources and 0.15 V across its sinks at ss, 1.08 V. There is no self-biased loop, so no start-up circuit is needed. The cell draws five branches of 20 uA, the bench current included.

The VBP and VBN references are not plain diodes. Each is a unit whose gate is taken from the drain of a cascode biased by VBPC or VBNC at the OTA cascodes' current density, so the reference unit runs at the same drain voltage as the OTA's sources or sinks. The PMOS mirror that feeds the VBN reference is cascoded the same way. Without this the sinks ran at 0.14 V while their diode reference ran at 0.47 V, and the low Early voltage of the kit's devices turned that into a common-mode error of the CMFB (doc/notes/amp-cm-reference.md).

The unit current sources are nmos 4u/1u and pmos 20u/1u per 20 uA. Every tail, source and sink in the OTAs is an integer number of these units.

## OTA core

| device | OTA1 | OTA2 | note |
|---|---|---|---|
| tail | 8 units on VBN, 160 uA | two halves of 6 units on CMC, 240 uA | OTA2 in 4u fingers, as the unit |
| tail cascode (VBNC) | none | 60u/0.6u | holds the OTA2 tail near the sinks' drain voltage |
| input pair | 36u/0.5u | 48u/0.3u | weak inversion; OTA2 short to keep the summing node light |
| PMOS sources (VBP) | 6 units, 120 uA | 8 units, 160 uA | tail/2 plus the branch |
| PMOS cascodes (VBPC) | 20u/0.3u | 20u/0.3u | |
| NMOS cascodes (VBNC) | 10u/1u | 10u/1u | |
| sinks | 2 units on CMC, 40 uA | 2 units on VBN, 40 uA | |

Every transistor is split into fingers of at most 5u (see doc/notes/amp-wide-single-finger.md).

## Common-mode feedback

Two sense capacitors Cc join OUTP and OUTN to the sink gates (CMC). Two refresh capacitors Cs sample VCM - VBN in one phase and sit across Cc in the other, so in steady state the output common mode equals VCM when the sinks carry their nominal current at VBN. Because VBN comes from a unit at the sinks' own drain voltage, that holds at DC to the extent that the sources and the tail match their references. OTA1 refreshes in phase 1, so the refresh capacitors never load its integrating phase. OTA2 refreshes in phase 2, away from the ladder load of phase 1. In OTA2 the CMFB drives the tail and the sinks sit at VBN. OTA2's tail is three times its sinks' current, so a current error there moved the output common mode three to four times further when only the sinks corrected it, and the tail's drain follows the input common mode away from the voltage at which VBN is defined (doc/notes/ota2-cm-tail.md). Its larger refresh capacitor reduces the offset that the switches' injected charge leaves. The output-side gates are transmission gates and the CMC-side gates NMOS alone, since those nodes sit near 0.4 V. OTA1 has a charge dummy on CMC, clocked by P1B, which takes back the channel charge its CMC-side gates leave as phase 1 ends (doc/notes/ota1-cmfb-switch-charge.md).

| item | OTA1 | OTA2 |
|---|---|---|
| Cc (cap_cmim 5u x 5u) | 41 fF | 41 fF |
| Cs | 41 fF (5u x 5u) | 250 fF (12u x 12u) |
| gates | 1u NMOS, 2u PMOS, L = 0.13u | same |

## Device count

| cell | transistors | cap_cmim | wire loads |
|---|---|---|---|
| bias | 14 | 0 | 0 |
| ota1 | 24 (11 core, 12 CMFB gates, 1 CMC dummy) | 4 | 5 |
| ota2 | 24 (12 core, 12 CMFB gates) | 4 | 5 |

## Loop benches

int1_loop and int2_loop are one command bench, benches/loop_pm.py, run with int1 or int2. It builds both integrators from spice/int1.spice and spice/int2.spice with the bias cell and the ladder cell qladder on q (held in its phase-1 state in the frozen configurations, its sixteen taps held like the DAC plates, the comparators left out), so each OTA sees its real switches and capacitors.

A clocked transient of 16 periods (two of them in reset), with clkgen driven by CLK and RSTN through 50 ohm, gives the state of every capacitor. INT1's third configuration takes its state from a second transient with bench-driven phases through 50 ohm, in which P2D comes 6 ns after P2, because clkgen's P2 to P2D interval (1.1 to 1.7 ns) ends before OTA1's output common mode settles (doc/notes/loop-third-state-cm.md). Each frozen configuration is then an AC run with static phase levels. The charge of each integrating capacitor (Ci1, Ci2) and each CMFB sense capacitor (Cc) is kept by an inductor of 1e12 H in series with a source equal to that capacitor's voltage in the transient, placed across the capacitor. The DAC bottom plates, which float in the third state of OTA1, are held to their transient voltage by the same inductor to ground. These fixtures resonate with their capacitors below 1 Hz and the sweep starts at 1 kHz. Inductors are used instead of 1 Tohm resistors because a resistor to a fixed voltage leaves the capacitive DM and CM loops open at DC, so the operating point would run to a rail. Across the capacitor, the inductor closes both loops at DC at exactly the transient's state. The bench fails if the AC operating point's output common mode is more than 10 mV from the transient's.

The DM loop is broken at the OTA output pins, between the cell's own output (with Cc and the CMFB gates) and the external load. The CM loop is broken between CMC and the sink gates. For the break the bench rewrites its copy of the cell netlist so the outputs become OUTPD/OUTND and the sink gates CMG inside the cell, and reconnects them through Tian probes at top level. The loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2) from a voltage- and a current-injection run (python/texladq/loopgain.py). The phase margin is the worst over every unity crossing, and the figure printed is the worst over the configurations. The open-loop gain in place is T divided by the feedback factor measured from the loaded output to the OTA inputs, and gbw is its unity frequency with the real load.

| configuration | phases high | sampled |
|---|---|---|
| int1 phase1 | P1, P1E, PS | 0.1 ns before P1E falls |
| int1 third | P2 | 0.2 ns before the bench's P2D rises |
| int1 phase2 | P2, P2D | 0.2 ns before P2 falls |
| int2 phase1 | P1, P1E, PS | as int1 |
| int2 phase2 | P2, P2D | as int1 |

## Results

From `signoff sim signoff/texladq.toml int1_loop --corner CORNER` and the same for int2_loop, on the schematic netlists with the integrator switches split into fingers of 5u or less. Frequencies are the loop's unity crossing, and gbw is the open-loop unity frequency with the configuration's real load.

### OTA1 in INT1

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| open-loop gain in place (phase 1) | 53.8 dB | 53.0 dB | 54.5 dB |
| phase1: beta, crossover, DM PM, CM PM | 0.59, 213 MHz, 80.4, 101.2 | 0.59, 412 MHz, 80.2, 102.3 | 0.53, 196 MHz, 77.8, 104.0 |
| third: beta, crossover, DM PM, CM PM | 0.41, 244 MHz, 72.0, 99.7 | 0.44, 348 MHz, 82.7, 108.2 | 0.25, 223 MHz, 71.3, 98.4 |
| phase2: crossover, DM PM, CM PM | 163 MHz, 82.1, 98.2 | 351 MHz, 94.0, 104.8 | 153 MHz, 79.0, 98.4 |
| output common mode in the transient, phase 1 | 0.599 V | 0.591 V | 0.598 V |
| pm_dm_deg, pm_cm_deg (worst) | 72.02, 98.24 | 80.20, 102.32 | 71.30, 98.39 |

### OTA2 in INT2

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| open-loop gain in place (phase 1) | 53.1 dB | 52.4 dB | 53.3 dB |
| phase1: beta, crossover, DM PM, CM PM | 0.24, 161 MHz, 93.1, 107.4 | 0.24, 551 MHz, 76.1, 132.8 | 0.23, 147 MHz, 85.1, 99.1 |
| phase2: beta, crossover, DM PM, CM PM | 0.20, 190 MHz, 92.9, 58.9 | 0.20, 400 MHz, 88.6, 79.7 | 0.17, 135 MHz, 89.7, 63.5 |
| output common mode in the transient, phase 1 | 0.592 V | 0.607 V | 0.589 V |
| output common mode in the transient, phase 2 | 0.599 V | 0.606 V | 0.593 V |
| pm_dm_deg, pm_cm_deg (worst) | 92.93, 58.90 | 76.06, 79.75 | 85.14, 63.48 |

These are from the runs with the ladder cell on q, clkgen in the transient, the bias references of doc/notes/amp-cm-reference.md and OTA2's tail on the CMFB (doc/notes/ota2-cm-tail.md). With the tail in the common-mode loop, OTA2's phase-2 common-mode crossover rose from 105 to 123 MHz at tt and its margin fell from 81 to 59 degrees. OTA2's columns are single runs of commit b277f6d.

At ss_cold the crossovers come out higher than at tt. The switches in series with the loads are most resistive there, so the OTAs see less of their load capacitance near crossover, and the margins rise with them. The int1_settle bench, which includes those switches, is slowest at ss_cold (13.6 ns against 6.2 ns at tt, doc/integrators.md).

The phase-1 crossover of OTA2 (56.6 MHz at tt, a 2.8 ns time constant) puts q within 1% in about 13 ns of the 16 ns allowed, before slewing.

### Idle current

From the loop bench's transient, averaged over its last four periods.

| supply | tt | ss_cold | ff_hot |
|---|---|---|---|
| int1 (OTA1) | 270 uA | 248 uA | 287 uA |
| int2 (OTA2) | 351 uA | 325 uA | 372 uA |
| bias | 87 uA | 81 uA | 92 uA |
| IBIAS | 20 uA | 20 uA | 20 uA |

At tt, 1.2 V this is 0.32 mW for OTA1, 0.42 mW for OTA2 (over its 0.40 mW budget) and 0.13 mW for the bias.

## Gain against swing

benches/ota_swing.py first runs the loop bench's clocked transient and reads each OTA's output and input common mode at the end of phase 2. Each OTA is then run alone with the bias cell at DC, its outputs forced through a bench fixture to that common mode plus a differential level (-0.8 to 0.8 V in 10 mV steps) and its CMFB gate CMC swept. At every level the gate where the output common-mode current vanishes is the one the CMFB would hold. There the differential output current at zero input and at a 0.1 mV input gives the output conductance and the transconductance, and the gain is their ratio (python/texladq/swing.py). The bench prints the gain at zero swing, the worse gain at the swing each OTA must hold (±0.15 V a side for OTA1, ±0.21 V for OTA2), the drop between them, and the levels a side where the gain first falls 6 dB.

| figure, ss, -40 C, 1.08 V | OTA1 | OTA2 |
|---|---|---|
| loop output common mode | 0.6036 V | 0.6061 V |
| gain at zero swing | 52.36 dB | 52.42 dB |
| gain at the swing end | 47.27 dB | 38.69 dB |
| drop | 5.09 dB | 13.73 dB |
| 6 dB limits a side | +0.158, -0.158 V | +0.156, -0.156 V |

The OTA1 column is from one ss_cold run of ota_swing on the schematic of commit dce71e2 (OTA1 with its CMC charge dummy, the OTA2 before its CMFB change), the OTA2 column from one run of commit 6b67b08 (the OTA2 with its CMFB on the tail, the OTA1 before its dummy). The merged circuit was not run through ota_swing before the CI run. At ss, 85 C, 1.08 V the OTA1 run reads 0.6067 V and an 11.81 dB drop (gain 46.71 dB at zero swing, 6 dB limits ±0.096 V a side). OTA1's figures at tt and ff_hot are in doc/notes/ota1-cmfb-switch-charge.md.

OTA2 at 1.08 V over the corners and both temperature ends:

| corner, temperature | loop output common mode | gain at zero swing | drop at ±0.21 V | 6 dB limit a side |
|---|---|---|---|---|
| ss, -40 C | 0.6061 V | 52.42 dB | 13.73 dB | 0.156 V |
| ss, 85 C | 0.6053 V | 46.52 dB | 16.72 dB | 0.097 V |
| tt, -40 C | 0.5995 V | 52.10 dB | 13.42 dB | 0.157 V |
| ff, -40 C | 0.5957 V | 52.00 dB | 13.25 dB | 0.158 V |
| ff, 85 C | 0.5925 V | 46.67 dB | 16.43 dB | 0.102 V |
| tt, 85 C (commit b277f6d) | 0.5982 V | 46.48 dB | 16.53 dB | 0.099 V |

These are single runs of commit 6b67b08, whose tail cascode was 60u/0.5u, except where marked. At tt, 85 C that circuit stopped the bench at its start-up operating point (doc/notes/ota2-start-up-singular.md), and the row is from the cascode at 60u/0.6u, which read 0.5996 V, 52.10 dB and 13.43 dB at tt, -40 C.

Both drops are over the 6 dB of the rows ota1_gain_drop and ota2_gain_drop. OTA2's output common mode at the end of phase 2 is within VCM ± 10 mV in every run. OTA2's drop comes from its PMOS sources and cascodes, which cannot share the 0.27 V left above an output at 0.81 V (doc/notes/ota2-output-headroom.md).

## Open items

The DC gain is below the 60 dB aim (doc/notes/amp-dc-gain-shortfall.md). At 1.08 V the gain falls more than 6 dB within the budgeted swing. OTA1's loop output common mode is 16 to 28 mV above VCM. OTA2 draws 0.42 mW at tt, over its 0.40 mW budget.
