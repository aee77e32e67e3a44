# Singular matrix at the loop benches' start-up

## Failure

With OTA2's tail cascode at 60u/0.5u, ota_swing stopped at tt, 85 C, 1.08 V. The first Newton attempt of the clocked transient's operating point reported a singular matrix (at xladder.rtp and vddint2#branch), and benches/loop_pm.py treats any such line as a failed run, although ngspice went on through gmin stepping and finished the transient.

## Cause

The start-up operating point has many nodes held only by capacitors (the CMFB node, the summing nodes, the ladder taps), so the first attempt is close to singular, and small changes in OTA2 tip it either way. The same operating point was regular without the cascode, with the cascode at 60u/0.6u, and singular with 64u/0.5u, or with the refresh capacitor at 8u.

## Fix

The cascode is drawn at 60u/0.6u. The operating point of the loop benches' transient was run alone at ss, tt and ff at -40 and 85 C and 1.08 V, at the three corners and at ss, -40 C, 1.32 V, and none reported a singular matrix. The longer cascode moves the static common-mode error by +0.3 to +1.7 mV (ota2-cm-tail.md).
