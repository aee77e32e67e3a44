int1 step settling from P2D after balanced cycles, final value from a stretched phase 2
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.option method=gear reltol=1e-4

* supplies, references and bias
vdd vdd 0 pwl(0 0 100n {vdd})
vrefp vrefp 0 0.9
vrefn vrefn 0 0.3
vcm vcm 0 0.6
vbiassupply biassupply 0 {vdd}
ibias biassupply ibias 20u
vtest test 0 0

* clock: nine balanced cycles from 200 ns, then cycle 9 with phase 2 stretched to 80 ns
vclksource clksource 0 pwl(0 0 200n 0 200.1n {vdd} 219.5312n {vdd} 219.6312n 0
+ 239.0625n 0 239.1625n {vdd} 258.5938n {vdd} 258.6938n 0
+ 278.125n 0 278.225n {vdd} 297.6562n {vdd} 297.7562n 0
+ 317.1875n 0 317.2875n {vdd} 336.7188n {vdd} 336.8188n 0
+ 356.25n 0 356.35n {vdd} 375.7812n {vdd} 375.8812n 0
+ 395.3125n 0 395.4125n {vdd} 414.8438n {vdd} 414.9438n 0
+ 434.375n 0 434.475n {vdd} 453.9062n {vdd} 454.0062n 0
+ 473.4375n 0 473.5375n {vdd} 492.9688n {vdd} 493.0688n 0
+ 512.5n 0 512.6n {vdd} 532.0312n {vdd} 532.1312n 0
+ 551.5625n 0 551.6625n {vdd} 571.0938n {vdd} 571.1938n 0
+ 651.0938n 0 651.1938n {vdd} 670.625n {vdd} 670.725n 0)
rclk clksource clk 50

* reset released inside phase 1 of cycle 0
vrstnsource rstnsource 0 pwl(0 0 205n 0 205.1n {vdd})
rrstn rstnsource rstn 50

* u = 0 and code 4 hold x1 in the balanced cycles; cycle 9 samples u = +0.12 V and takes
* code 3 (v = -0.15 V), which gives a 0.27 V step of x1, the budgeted worst
vinp inpsource 0 pwl(0 0.6 540n 0.6 540.1n 0.66)
vinn innsource 0 pwl(0 0.6 540n 0.6 540.1n 0.54)
rinp inpsource inp 50
rinn innsource inn 50
vselhigh selhigh 0 {vdd}
vsellow sellow 0 0
vselstep selstep 0 pwl(0 {vdd} 556.5n {vdd} 556.6n 0)
rsel0 selhigh sel0 50
rsel1 selhigh sel1 50
rsel2 selhigh sel2 50
rsel3 selstep sel3 50
rsel4 sellow sel4 50
rsel5 sellow sel5 50
rsel6 sellow sel6 50
rsel7 sellow sel7 50

xclocks vdd 0 clk rstn test p1 p1b p1e p1eb p2 p2b p2d p2db latch ps psb rst rstb clkgen
xbias vdd 0 ibias vbp vbpc vbnc vbn bias
xint1 vdd 0 inp inn vrefp vrefn vcm x1p x1n ps psb p1e p1eb p2 p2b p2d p1 p1b rst rstb
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vbp vbpc vbnc vbn int1

* next stage as load
xint2 vdd 0 inp inn x1p x1n vcm qp qn p1 p1b p1e p1eb p2 p2b rst rstb vbp vbpc vbnc vbn int2

.control
set num_threads=1
save v(x1p) v(x1n) v(p2d) v(p2) v(clk) v(xint1.sump) v(xint1.sumn)
tran 100p 665n 0 100p
write int1_settle.raw v(x1p) v(x1n) v(p2d) v(p2) v(clk) v(xint1.sump) v(xint1.sumn)
.endc
.end
