texladq DC transfer, five inputs on the LSB/32 grid as one staircase
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/texladq_core.spice
.include $ROOT/benches/dwa_loop.inc
.option method=gear reltol=1e-3 chgtol=1e-13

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

* u = -96, -45, +5, +51, +99 steps of LSB/32, each held for 136 cycles from the start of a cycle
vinp inpsource 0 pwl(0 0 200n 0.375 6237.5n 0.375 6237.6n 0.49453125 11550n 0.49453125 11550.1n 0.61171875 16862.5n 0.61171875 16862.6n 0.71953125 22175n 0.71953125 22175.1n 0.83203125)
vinn innsource 0 pwl(0 0 200n 0.825 6237.5n 0.825 6237.6n 0.70546875 11550n 0.70546875 11550.1n 0.58828125 16862.5n 0.58828125 16862.6n 0.48046875 22175n 0.48046875 22175.1n 0.36796875)
rinp inpsource inp 50
rinn innsource inn 50

xcore vdd 0 inp inn vrefp vrefn vcm ibias clk rstn test d0 d1 d2 d3 d4 d5 d6 d7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 p1 texladq_core

.control
set num_threads=1
save v(inp) v(inn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
tran 1n 27487.5n 0 1n
write dc_transfer.raw v(inp) v(inn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.endc
.end
