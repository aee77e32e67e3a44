# Ladder input plates short of their pins near VCM at ss_cold

A plate reaches its pin through two transmission gates in series, the test select and the plate select on P1. With 8u + 16u gates, a deck of the schematic ladder with its wire loads at ss_cold (1.08 V, -40 C, wcs capacitors, the thresholds bench's ss_cold clock phases, pins through 50 ohm) left the plates short of their pins at the LATCH rising edge:

| plates about VCM | 0 | ±10 mV | ±20 mV | ±30 mV | ±40 mV | ±60 mV | ±80 mV |
|---|---|---|---|---|---|---|---|
| 8u + 16u, worst plate | 5.01 mV | 7.35 mV | 8.84 mV | 8.89 mV | 7.57 mV | 3.07 mV | 0.03 mV |
| 24u + 48u, worst plate | 0.02 mV | 0.09 mV | 0.26 mV | 0.48 mV | 0.56 mV | 0.21 mV | 0.01 mV |

The edges of P2D and P1 kick the plate about 40 mV from VCM when P1 closes. Near VCM both halves of both gates sit near weak inversion, so the plate recovers slowly there, while from ±80 mV outward one half of each gate is well on and the error vanishes. The error is largest for the inner thresholds, whose plates sit closest to VCM.

Fix: the test select and plate select gates were made three times wider (24u + 48u, five and ten fingers), which leaves at most 0.56 mV. The figures do not move between a 10 ps and a 50 ps maximum step.
