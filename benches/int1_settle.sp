int1 step settling from P2D, final value from a stretched phase 2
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

* clock: six normal cycles, then cycle 6 with phase 2 stretched to 80 ns
vclksource clksource 0 pwl(0 0 200n 0 200.1n {vdd} 219.53n {vdd} 219.63n 0
+ 239.06n 0 239.16n {vdd} 258.59n {vdd} 258.69n 0
+ 278.13n 0 278.23n {vdd} 297.66n {vdd} 297.76n 0
+ 317.19n 0 317.29n {vdd} 336.72n {vdd} 336.82n 0
+ 356.25n 0 356.35n {vdd} 375.78n {vdd} 375.88n 0
+ 395.31n 0 395.41n {vdd} 414.84n {vdd} 414.94n 0
+ 434.38n 0 434.48n {vdd} 453.91n {vdd} 454.01n 0
+ 533.91n 0 534.01n {vdd} 553.44n {vdd} 553.54n 0)
rclk clksource clk 50

* reset released inside phase 1 of cycle 6, so x1 starts from zero
vrstnsource rstnsource 0 pwl(0 0 444.38n 0 444.48n {vdd})
rrstn rstnsource rstn 50

* u = +0.12 V and code 3 (v = -0.15 V) give a 0.27 V step of x1, the budgeted worst
vinp inpsource 0 0.66
vinn innsource 0 0.54
rinp inpsource inp 50
rinn innsource inn 50
vselhigh selhigh 0 {vdd}
vsellow sellow 0 0
rsel0 selhigh sel0 50
rsel1 selhigh sel1 50
rsel2 selhigh sel2 50
rsel3 sellow sel3 50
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
save v(x1p) v(x1n) v(p2d) v(clk)
tran 100p 560n 0 100p
write int1_settle.raw v(x1p) v(x1n) v(p2d) v(clk)
.endc
.end
