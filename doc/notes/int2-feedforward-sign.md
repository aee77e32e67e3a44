# Feedforward of the summing integrator entered with the wrong sign

The first 50-clock run of the whole modulator at tt (u = +0.15 V) gave q = -74 mV in the first cycle after reset, where the loop equations give +75 mV, and the loop then cycled between codes 0 and 8 with x1 at the rails. In int2, Cfu and Cf1 keep one plate on the summing node and move the other from VCM to the signal in phase 1. A step on a plate of the summing node drives the output the opposite way, so the P caps, wired to INP and X1P, added -ku u - k1 x1 to q. The integrating path of Cs2 is not affected, because its plate moves from x1 back to VCM in phase 2, which reverses the sign once more.

Fix: spice/int2.spice drives the P-side Cfu and Cf1 from INN and X1N and the N side from INP and X1P. The same run then held code 5 for u = +0.15 V.
