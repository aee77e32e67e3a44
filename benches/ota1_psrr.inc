.option method=gear reltol=1e-4 abstol=1e-9 chgtol=1e-13

* 20 mV tone at 150 kHz on the shared supply
vramp vddramp 0 pwl(0 0 100n {vdd})
vtone vdd vddramp sin(0 20m 150k 0 0 0)
vrefp vrefp 0 0.9
vrefn vrefn 0 0.3
vcm vcm 0 0.6
vbiassupply biassupply 0 {vdd}
ibias biassupply ibias 20u
vtest test 0 0

* RSTN low in every phase 1 resets Ci1 there, so x1 at the end of phase 2 holds one cycle's error only
vclksource clksource 0 pulse(0 {vdd} 200n 100p 100p 19.43125n 39.0625n)
rclk clksource clk 50
vrstnsource rstnsource 0 pulse({vdd} 0 200n 100p 100p 19.43125n 39.0625n)
rrstn rstnsource rstn 50

* input at VCM, DAC balanced (code 4)
rinp vcm inp 50
rinn vcm inn 50
vselhigh selhigh 0 {vdd}
vsellow sellow 0 0
rsel0 selhigh sel0 50
rsel1 selhigh sel1 50
rsel2 selhigh sel2 50
rsel3 selhigh sel3 50
rsel4 sellow sel4 50
rsel5 sellow sel5 50
rsel6 sellow sel6 50
rsel7 sellow sel7 50

xclocks vdd 0 clk rstn test p1 p1b p1e p1eb p2 p2b p2d p2db latch ps psb rst rstb clkgen
xbias vdd 0 ibias vbp vbpc vbnc vbn bias
xint1 vdd 0 inp inn vrefp vrefn vcm x1p x1n ps psb p1e p1eb p2 p2b p2d p1 p1b rst rstb
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vbp vbpc vbnc vbn int1
* INT2's sampling network (Cs2, Cf1 and their switches) as INT1's load, the summing nodes at VCM;
* OTA2 itself carries no part of x1 and is left out
xint2 vdd 0 x1p x1n vcm p1 p1b p1e p1eb p2 p2b int2_load
