# Comparator delay bench stopped at the latch edge

The first comparator_delay run at tt stopped with "Timestep too small" on the branch of the supply sense source, exactly at the first latch edge (119.13 ns). The deck asked for `tran 5p 280n 0 20p`, and the 20 ps ceiling together with the 5 ps print step left ngspice's breakpoint handling no room at the 100 ps latch edge while the StrongARM regenerated.

The deck now uses `tran 10p 280n 0 50p` with gear integration and reltol 1e-4, and runs at tt, ss_cold and ff_hot. The decision delay is read by interpolation between points, so the coarser print step does not limit its resolution.
