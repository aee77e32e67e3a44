# Third configuration of INT1 with clkgen's phases

## Failure

With clkgen driving the loop bench's transient, the state of INT1's third configuration (P2 on, P2D off) taken 0.25 ns before P2D gave an AC operating point 11 mV above the transient's output common mode at tt and ff_hot, and the bench's 10 mV check stopped the run.

## Cause

clkgen's P2 to P2D interval is 1.36 ns at tt and 1.1 ns at ff, while OTA1's common-mode loop crosses over near 50 MHz. The output common mode is still moving when P2D rises, so the frozen charges describe no steady state.

## Fix

The third configuration takes its state from a second transient with bench-driven phases whose P2D comes 6 ns after P2. The other configurations keep clkgen's transient. The stand-in is listed as pending (int1_loop_third_pulsed).
