# OTA1 output common mode lifted by its CMFB switches

## Failure

In the running loop at ss, -40 C, 1.08 V OTA1's output common mode read 0.6167 V at the end of phase 2 (ota_swing, ota1_loop_cm), against 0.59 to 0.61 V, and its gain fell 6.40 dB at ±0.15 V a side (ota1_gain_drop), against 6 dB. The DC balance of the OTA would have put it below VCM (doc/notes/amp-cm-reference.md).

## Cause

MSCP and MSCN join the refresh capacitors to CMC in phase 1 and leave half their channel charge on CMC as they open. In phase 2 CMC floats on Cc alone, and the common-mode loop brings the sink gates back to the voltage that balances the currents by moving both outputs, by that charge over Cc. In a design run of the ota1_psrr circuit (ss_cold, sample 3, schematic of commit 9b883ec) x1's common mode was 588.4 mV at the end of phase 1 and 613.5 mV at the end of phase 2. The same charge follows the clock level, so it also puts a common-mode tone of about 1.1 mV on x1 for 20 mV on the supply.

## Fix

An NMOS dummy of one switch width, with drain and source on CMC and its gate on P1B, takes the charge back as phase 1 ends (MDCMC, written by xschem/generate.py for OTA1 only). In the same design run the end-of-phase-2 common mode moved to 601.3 mV at ss_cold and from 642.2 to 617.6 mV at ff_hot (sample 4). The loop bench then reads the figures below (ota_swing, schematic of commit dce71e2).

| corner, 1.08 V | ota1_loop_cm_v, -40 C | ota1_loop_cm_v, 85 C | ota1_drop_db, -40 C | ota1_drop_db, 85 C |
|---|---|---|---|---|
| tt | 0.6042 V | 0.6053 V | 5.94 dB | 12.24 dB |
| ss_cold | 0.6036 V | 0.6067 V | 5.09 dB | 11.81 dB |
| ff_hot | 0.6102 V | 0.6071 V | 7.22 dB | 12.59 dB |

The common mode is within its limits except at ff, -40 C, where it is 0.2 mV over. The gain drop is still over 6 dB at 85 C in every corner, where the gain at zero swing is near 47 dB, and at ff, -40 C. MSBP and MSBN, which leave charge on the refresh capacitors as phase 2 ends, keep no dummy, because half-width dummies on them as well put the end-of-phase-2 common mode at 586.8 mV in a run of the same circuit and sample.
