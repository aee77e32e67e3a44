# OTA1 supply rejection lost at ss_cold and ff_hot

## Failure

After OTA1's tail went from 120 to 160 uA (for int1_settling at ss_cold) and the bias references moved to the OTA sources' and sinks' own drain voltages (for the output common mode), the worst of the eight mismatch samples of ota1_psrr fell to 51.21 dB at ss_cold (sample 3) and 53.75 dB at ff_hot (sample 4) in the whole-period runs of `make psrr-full` on commit 2da84b3, against 55 dB. The CI of commit e61ce5d had read 58.4 and 62.3 dB there. At tt the CI run of commit 8ecff23 read 56.72 dB (sample 5).

## Cause

The tone reaches x1 mostly through the clock levels, and OTA1's bias lines carry little of it. Every phase from clkgen swings between VSS and VDD, so the channel charge of an NMOS switch that is on with its gate at VDD follows the supply, and so does the charge that it leaves behind when it opens. Some of that charge lands on the summing nodes and Ci1, and the mismatch of the switches turns part of it into a differential error.

The path was found in a design run of the ota1_psrr circuit (60-cycle record, schematic of commit 9b883ec) in which the 150 kHz tone was applied to one group of supplies at a time. INT1's phases, OTA1's CMFB phases and INT2's phases each came from their own clkgen, and the added clkgen instances were placed last in the netlist, so every device of the bench kept its mismatch draw. The responses add up to the full run within a few microvolts. The table gives the x1 tone in phase with the supply and the rejection that the path would give alone.

| tone applied to | ss_cold, sample 3 | ff_hot, sample 4 |
|---|---|---|
| everything | 122 uV, 50.27 dB | 79.5 uV, 54.03 dB |
| all clkgen supplies | 123 uV, 50.22 dB | 57.1 uV, 56.91 dB |
| bias cell, OTA1, INT1 and INT2 supplies, clocks clean | about 8 uV (difference of the two rows above) | 22.3 uV, 65.07 dB |
| clkgen of INT1's switches and DAC units | 86 uV, 53.36 dB | |
| the same without the summing switches' P2 and P2B | 84 uV, 53.59 dB | |
| the summing switches' P2 and P2B alone | 0.8 uV, 93.65 dB | |
| clkgen of OTA1's CMFB switches | 37 uV, 60.67 dB | |
| clkgen of INT2 | 2.9 uV, 82.83 dB | |

With the mismatch of every OTA1 device turned off (mm_ok=0) in the same runs, the response to INT1's clocks read 92 uV and the response to OTA1's CMFB clocks 35 uV. The mismatch that converts the clock-level charge therefore lies outside OTA1, in the network switched by P1E, RST, PS and P2D (top-plate, reset and DAC unit switches). OTA1's own CMFB switches add a common-mode tone of about 1.1 mV at x1, of which about 37 uV ends up differential, again outside OTA1.

At ss_cold the tail and bias changes named above carry no measurable share. Commit 5d13169, between the CI run that read 58.4 dB and commit 2da84b3, widened INT1's DAC input, top-plate and summing switches, which raised the gate area that follows the clock level. The mismatch samples were redrawn between those two runs, so the loss cannot be split between the changes by a sample-by-sample comparison.

## Fix

OTA1 can remove only its CMFB share. A charge dummy on CMC (doc/notes/ota1-cmfb-switch-charge.md) changes the worst sample to 50.88 dB at ss_cold and 53.99 dB at ff_hot in the same design runs, so the row stays open. The INT1 share alone reads 53.36 dB at ss_cold sample 3, so the row needs the clock-level charge of INT1's switches reduced, for example by charge dummies on the top-plate and reset switches.
