ota1 supply rejection at 150 kHz over a third of the tone's period, integrator reset in every phase 1
.include $ROOT/spice/int1.spice
.include $ROOT/build/spice/int2_load.spice
.include $ROOT/benches/ota1_psrr.inc

* 36 cycles of start-up and 60 sampled cycles
.control
set num_threads=1
save v(x1p) v(x1n) v(vdd)
tran 1n 4.0u 0 1n
rusage all
write ota1_psrr.raw v(x1p) v(x1n) v(vdd)
.endc
.end
