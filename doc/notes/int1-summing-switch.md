# INT1 summing switch conducting on its pmos alone

## Failure

With the step taken after balanced cycles, the summing nodes sit near 0.57 V at ss_cold, where the summing switch's 16u nmos is off and its 32u pmos alone gave 1.9 kohm at 0.60 V and 4.4 kohm at 0.56 V. Ron x Cs1 was 1.0 to 2.4 ns, against a fifth of the 1.9 ns settling time constant, and int1_settle read 15.37 ns at ss_cold even with the pmos widened to 96u (schematic).

## Cause

At ss, -40 C, 1.08 V neither device has much overdrive at VCM. The first bench stepped in the first phase 2 after reset, with the summing nodes still at the 0.627 V the reset left, where the pmos is stronger, so it passed.

## Fix

The pmos is 96u (about 0.6 kohm at 0.60 V at ss_cold, scaled from the 32u figure, so Ron x Cs1 is near 0.3 ns), the nmos stays 16u, and P2B's driver in clkgen was widened for the extra 128u of gate. The remaining 0.2 ns came from OTA1: its tail went from 120 uA to 160 uA (input pair 36u/0.5u). int1_settle, stepping after nine balanced cycles, now reads 14.154 ns at ss_cold with 0.036% left at the real end of phase 2, and 9.486 ns at ss, 85 C.
