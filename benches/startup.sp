texladq start-up, whole circuit for 50 clock periods from a supply ramp
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/texladq_core.spice
.include $ROOT/benches/dwa_loop.inc
.option method=gear reltol=1e-3 chgtol=1e-13 klu

vdd vdd 0 pwl(0 0 200n {vdd})
vrefp vrefp 0 pwl(0 0 200n 0.9)
vrefn vrefn 0 pwl(0 0 200n 0.3)
vcm vcm 0 pwl(0 0 200n 0.6)
vbiassupply biassupply 0 pwl(0 0 200n {vdd})
ibias biassupply ibias 20u
vtest test 0 0

vclksource clksource 0 pulse(0 {vdd} 300n 100p 100p 19.43125n 39.0625n)
rclk clksource clk 50
vrstnsource rstnsource 0 pwl(0 0 925n 0 925.1n {vdd})
rrstn rstnsource rstn 50

* u = +35 steps of LSB/32 (0.1640625 V), held from the ramp; +32 would sit on an output level
vinp inpsource 0 pwl(0 0 200n 0.68203125)
vinn innsource 0 pwl(0 0 200n 0.51796875)
rinp inpsource inp 50
rinn innsource inn 50

xcore vdd 0 inp inn vrefp vrefn vcm ibias clk rstn test d0 d1 d2 d3 d4 d5 d6 d7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 p1 texladq_core

.control
set num_threads=1
save v(inp) v(inn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(xcore.x1p) v(xcore.x1n) v(xcore.qp) v(xcore.qn)
tran 1n 2.2531u 0 1n
rusage all
write startup.raw v(inp) v(inn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(xcore.x1p) v(xcore.x1n) v(xcore.qp) v(xcore.qn)
.endc
.end
