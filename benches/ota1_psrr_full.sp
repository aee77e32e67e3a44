ota1 supply rejection at 150 kHz over one whole period of the tone, integrator reset in every phase 1
.include $ROOT/spice/int1.spice
.include $ROOT/build/spice/int2_load.spice
.include $ROOT/benches/ota1_psrr.inc

* 16 cycles of start-up and 171 sampled cycles (one tone period)
.control
set num_threads=1
save v(x1p) v(x1n) v(vdd)
tran 1n 7.55u 0 1n
rusage all
write ota1_psrr.raw v(x1p) v(x1n) v(vdd)
.endc
.end
