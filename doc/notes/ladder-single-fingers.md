# Ladder switches barely conducted at ss_cold

The thresholds bench failed at ss_cold, with threshold 1 beyond the bisection bracket, while tt and ff_hot passed. The ladder's plate reset and input switches were single fingers of 8u to 48u. In the kit's model a single finger much wider than 10u loses its current: at ss, -40 C and 0.6 V of source level, a 48u pmos passed 1.4 nA where ten 4.8u fingers pass 7.8 uA, and the same scan found the current per micron flat up to 12u and falling beyond. The plates could not return to VCM within P2D, so each cycle carried part of the last one.

Fix: the schematic generators split every transistor into fingers of 5u or less, with junction areas per diffusion strip. The integrator switches in spice/int1.spice and spice/int2.spice and the DAC unit were split the same way.
