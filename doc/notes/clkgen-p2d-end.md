# P2D falling a stage after P2

With `P2DB = NAND(P2, LATCHDONE)`, P2D fell one stage after P2, and the gap from P2D falling to the PS and P1 pairs closing was 0.22 ns at ff_hot. The NAND takes CLKB in place of P2, so P2D falls in the same stage as P2. The ramp delay keeps P2D from rising before the P2 pair has closed.
