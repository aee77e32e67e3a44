thermometer outputs at three sample times, for tests/test_thresholds.py
* 10 ns: code 00000111, 30 ns: 11111111, 50 ns: 00000000; d3 sits at mid-supply from 60 ns
* latch rises once at 5 ns and 25 ns, twice between 40 and 50 ns, never between 60 and 70 ns
vlatch latch 0 pwl(0 0 5n 0 5.1n 1.2 8n 1.2 8.1n 0 25n 0 25.1n 1.2 28n 1.2 28.1n 0 41n 0 41.1n 1.2 43n 1.2 43.1n 0 46n 0 46.1n 1.2 48n 1.2 48.1n 0)
vd0 d0 0 pwl(0 1.2 40n 1.2 40.1n 0)
vd1 d1 0 pwl(0 1.2 40n 1.2 40.1n 0)
vd2 d2 0 pwl(0 1.2 40n 1.2 40.1n 0)
vd3 d3 0 pwl(0 0 20n 0 20.1n 1.2 40n 1.2 40.1n 0 59.9n 0 60n 0.6)
vd4 d4 0 pwl(0 0 20n 0 20.1n 1.2 40n 1.2 40.1n 0)
vd5 d5 0 pwl(0 0 20n 0 20.1n 1.2 40n 1.2 40.1n 0)
vd6 d6 0 pwl(0 0 20n 0 20.1n 1.2 40n 1.2 40.1n 0)
vd7 d7 0 pwl(0 0 20n 0 20.1n 1.2 40n 1.2 40.1n 0)
.control
set num_threads=1
tran 1n 70n
write decisions.raw v(latch) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.endc
.end
