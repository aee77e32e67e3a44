texladq tracking a slow sine, whole circuit on transistors
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/texladq_core.spice
.include $ROOT/benches/dwa_loop.inc
.option method=gear reltol=1e-3 chgtol=1e-13 klu

* every bench supply ramps up together from zero, nothing is preset
vdd vdd 0 pwl(0 0 200n {vdd})
vrefp vrefp 0 pwl(0 0 200n 0.9)
vrefn vrefn 0 pwl(0 0 200n 0.3)
vcm vcm 0 pwl(0 0 200n 0.6)
vbiassupply biassupply 0 pwl(0 0 200n {vdd})
ibias biassupply ibias 20u
vtest test 0 0

* 25.6 MHz from 300 ns, reset released after 16 cycles
vclksource clksource 0 pulse(0 {vdd} 300n 100p 100p 19.43125n 39.0625n)
rclk clksource clk 50
vrstnsource rstnsource 0 pwl(0 0 925n 0 925.1n {vdd})
rrstn rstnsource rstn 50

* -6 dBFS at fs/256, 0.3 V differential peak around 0.6 V
vinp inpsource 0 sin(0.6 0.15 100k 300n)
vinn innsource 0 sin(0.6 -0.15 100k 300n)
rinp inpsource inp 50
rinn innsource inn 50

xcore vdd 0 inp inn vrefp vrefn vcm ibias clk rstn test d0 d1 d2 d3 d4 d5 d6 d7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 p1 texladq_core

.control
set num_threads=1
save v(inp) v(inn) v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(vdd) v(vrefp) v(vrefn) v(vcm) v(biassupply)
+ i(vdd) i(vrefp) i(vrefn) i(vcm) i(vbiassupply)
tran 1n 11.2375u 0 1n
write modulator_sine.raw v(inp) v(inn) v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(vdd) v(vrefp) v(vrefn) v(vcm) v(biassupply) i(vdd) i(vrefp) i(vrefn) i(vcm) i(vbiassupply)
.endc
.end
