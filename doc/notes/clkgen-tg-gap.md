# Non-overlap gap measured on one gate of each pair

The first chain was P1EB, P1E, P1B, P1 in series, with the phase-2 NAND fed from a tap of P1. Measured from P1 to P2 it showed 0.32 ns at tt, but P1B rose and P2B fell one stage apart (0.22 ns), so the pmos halves of the two switch pairs nearly overlapped. The same chain delayed P1's rising edge by two stages after P1E and left 1.1 ns of gap at ss_cold.

The bench now takes a pair as open only when both gates are off and as closed once either is on. P1 is a NAND of P1EB and a delayed P1E, so it rises with P1E and falls later. Weak inverters of P1 and P2D (P1OFF and P2OFF) feed the opposite phase and set the gaps, which are 0.32 to 0.48 ns at ff_hot and 0.70 to 0.92 ns at ss_cold.
