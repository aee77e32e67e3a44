clkgen phases, edges and modes at one corner
.option method=gear reltol=1e-4

* supplies: clkgen alone on vddclk, so its current is the clock power
vdd vddclk 0 pwl(0 0 100n {vdd})

* clock: 18 periods of 39.0625 ns from 200 ns, 50% duty at the 50% points
vclksource clksource 0 pulse(0 {vdd} 200n 100p 100p 19.43125n 39.0625n)
rclk clksource clk 50

* reset released after the ramp, then held low from 5 ns into phase 1 of
* period 10 until 5 ns into phase 1 of period 12
vrstnsource rstnsource 0 pwl(0 0 150n 0 150.1n {vdd} 595.625n {vdd} 595.725n 0 673.75n 0 673.85n {vdd})
rrstn rstnsource rstn 50

* test mode from the middle of phase 2 of period 13 to that of period 16
vtestsource testsource 0 pwl(0 0 732.34n 0 732.44n {vdd} 849.53n {vdd} 849.63n 0)
rtest testsource test 50

xclocks vddclk 0 clk rstn test p1 p1b p1e p1eb p2 p2b p2d p2db latch ps psb rst rstb clkgen

* next stage: switch gates at 1.3 fF/um, ladder and comparator inputs
* P1E 88u nmos (int1 top plates 64u, int2 24u)
xlp1e p1e 0 cparasitic C=115f
* P1EB 176u pmos
xlp1eb p1eb 0 cparasitic C=230f
* P1 48u nmos in int2, ladder input switches 150 fF, OTA CMFB switches 10 fF
xlp1 p1 0 cparasitic C=222f
* P1B 96u pmos in int2, ladder 150 fF, OTA CMFB 10 fF
xlp1b p1b 0 cparasitic C=285f
* P2 104u nmos (int1 summing 32u, int2 72u), OTA CMFB 10 fF
xlp2 p2 0 cparasitic C=145f
* P2B 336u pmos (int1 summing 192u, int2 144u), OTA CMFB 10 fF
xlp2b p2b 0 cparasitic C=447f
* P2D eight dac units (8.5u nmos, 1u pmos each), ladder reset 150 fF
xlp2d p2d 0 cparasitic C=250f
* P2DB ladder reset 150 fF
xlp2db p2db 0 cparasitic C=150f
* LATCH eight strongarm clock inputs of 8 fF
xllatch latch 0 cparasitic C=64f
* PS eight dac units, 8u nmos each
xlps ps 0 cparasitic C=84f
* PSB eight dac units, 16u pmos each
xlpsb psb 0 cparasitic C=140f
* RST 8u nmos, RSTB 16u pmos in the integrator resets
xlrst rst 0 cparasitic C=10f
xlrstb rstb 0 cparasitic C=18f

.control
set num_threads=1
save v(clk) v(rstn) v(test) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2d) v(p2db) v(latch) v(ps) v(psb) v(rst) v(rstb) i(vdd)
tran 10p 903.125n 0 25p
write clock_phases.raw v(clk) v(rstn) v(test) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2d) v(p2db) v(latch) v(ps) v(psb) v(rst) v(rstb) i(vdd)
let steps = length(time)
print steps
rusage time
.endc
.end
