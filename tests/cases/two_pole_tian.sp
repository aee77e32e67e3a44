two-pole loop with a tian probe, linear elements only
* stage 1: x drives a through gm1 into r1 || c1 (pole at 100 kHz)
g1 a 0 x 0 1m
r1 a 0 1meg
c1 a 0 1.5915p
* stage 2: inverting, a drives y through gm2 into r2 || c2 (driver output impedance)
g2 0 y a 0 0.1m
r2 y 0 10k
c2 y 0 159.15f
* probe between the driving side y and the loaded side x
vprobe x y dc 0 ac 0
iprobe 0 x dc 0 ac 0
* load on x, seen by the driver through the probe
rload x 0 20k
cload x 0 318.3f
.control
set num_threads=1
set filetype=binary
alter @vprobe[acmag] = 1
ac dec 20 1k 10g
write two_pole_tian.raw v(x) v(y) i(vprobe)
set appendwrite
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 10g
write two_pole_tian.raw v(x) v(y) i(vprobe)
.endc
.end
