# CMFB reference at the wrong drain voltage

## Failure

At ss, 1.08 V the OTAs' output common mode sat 12 to 20 mV above VCM at DC and 21 to 25 mV above it at the end of phase 2 in the loop bench's transient (int1_loop and int2_loop at ss_cold, out_cm_v), against 10 mV.

## Cause

The switched-capacitor CMFB holds CMC - VBN at the output common mode's distance from VCM, so it is exact only if the sinks carry their nominal current at VBN. VBN came from a diode at 0.47 V of drain voltage while the sinks ran at 0.14 V, and the kit's devices have an Early voltage of 2 to 3 V, so the sinks were about a tenth short. The PMOS mirror into that diode, at 0.59 V across it against 0.2 V across the OTA's sources, added its own error, and OTA2, whose fold current is a quarter of its source current, multiplies such errors by four.

## Fix

VBN and VBP now come from units held at the sinks' and sources' own drain voltages by cascodes on VBNC and VBPC, and the mirror into the VBN reference is cascoded too. A DC run of the OTAs with the outputs forced to VCM and CMC at VBN (ss, -40 C, 1.08 V) left 5.8 uA (OTA1) and 8.0 uA (OTA2) of the 40 uA fold current unbalanced, against 14 and 19 uA before the mirror was cascoded. In the running loop at ss, -40 C, 1.08 V (ota_swing) the output common mode is 0.6167 V for OTA1 and 0.5822 V for OTA2, so the 10 mV budget is still not met. OTA1 sits above VCM although its DC imbalance would pull it below, so part of the remaining error arises in the clocked transient; it was not traced further and is listed as pending.
