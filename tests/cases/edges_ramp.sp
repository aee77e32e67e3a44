known clock edges for the edge tests
* p rises 10 to 90% in 100 ps from 2 ns and falls in 200 ps from 12 ns
* q rises in 150 ps from 3 ns and falls in 100 ps from 11 ns
vp p 0 pwl(0 0 1.9375n 0 2.0625n 1 2.0625n 1 11.875n 1 12.125n 0)
vq q 0 pwl(0 0 2.90625n 0 3.09375n 1 10.9375n 1 11.0625n 0)
rp p 0 1k
rq q 0 1k
.control
set num_threads=1
tran 5p 20n 0 5p
write edges_ramp.raw v(p) v(q)
.endc
.end
