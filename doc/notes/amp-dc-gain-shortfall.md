# OTA DC gain below 60 dB

## Failure

The first folded cascode (current sources at L = 0.5u, cascode branches of 60 uA, input pair at L = 0.2u) measured 42.6 dB of open-loop gain in place (int1_loop, phase 1, tt). The target is 60 dB.

## Cause

The NMOS devices of the kit have a low Early voltage, about 1.5 V at L = 0.5u and 2 to 3 V at L = 1u for Vds near 0.3 V, so neither the sinks nor the input pair's drains are much above 20 kohm at these currents. At the fold node the input device's output resistance lies in parallel with the PMOS source's, which caps the PMOS half of the output resistance. A DC check at tt gave 306 kohm on the PMOS side and 282 kohm on the NMOS side with 0.88 mS of input gm. The sinks and PMOS sources also sat at the edge of saturation (Vds 0.15 V and 0.21 V).

## Fix

The current sources moved to L = 1u (nmos 4u and pmos 20u per 20 uA unit), the cascode branches to 40 uA, the PMOS cascodes to L = 0.3u and the NMOS cascodes to L = 1u. The input pairs went to L = 0.5u (OTA1) and 0.3u (OTA2), and the triode devices of the bias stacks were resized to leave about 0.25 V across the sources and sinks. The phase margins had room for the slower cascodes. At tt the gain rose to 51.2 dB (OTA1) and 53.4 dB (OTA2).

60 dB is not reached. The remaining limit is the input device's drain resistance at the fold node together with 1.08 V of headroom, which leaves no room for a longer input at the same gm or for a third stacked device. Gain boosting or a second stage would exceed the transistor budget of about 30 devices per OTA.
