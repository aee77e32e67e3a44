comparator decision delay at 2 mV, latch edge to D, both polarities
.option method=gear reltol=1e-4

* supplies
vdd vdd 0 pwl(0 0 100n {vdd})
vcomparator vddcomp vdd 0

* bias: 20 uA into the bias cell, whose pmos line feeds the preamplifier
vbiassupply biassupply 0 {vdd}
ibias biassupply ibias 20u
xbias vdd 0 ibias vbp vbpc vbnc vbn bias

* latch: rises 0.4 ns before the end of each phase 1, high for 4.8 ns
vlatchsource latchsource 0 pulse(0 {vdd} 119.13n 100p 100p 4.7n 39.06n)
rlatch latchsource latch 50

* 2 mV across the inputs at the ladder rest level, sign flipped every period during reset
* the first decision only sets the latch, the next three are measured
vinp inpsource 0 pwl(0 0.299 130n 0.299 130.1n 0.301 169.06n 0.301 169.16n 0.299
+ 208.12n 0.299 208.22n 0.301)
vinn innsource 0 pwl(0 0.301 130n 0.301 130.1n 0.299 169.06n 0.299 169.16n 0.301
+ 208.12n 0.301 208.22n 0.299)
rinp inpsource inp 50
rinn innsource inn 50

xcomparator vddcomp 0 inp inn latch d vbp strongarm

* next stage: logic input and route
xload d 0 cparasitic C=5f

.control
set num_threads=1
save v(latch) v(d) i(vcomparator)
tran 10p 280n 0 50p
rusage all
write comparator_delay.raw v(latch) v(d) i(vcomparator)
.endc
.end
