raw test
v1 a 0 sin(0 1 1meg)
r1 a b 1k
c1 b 0 1n
.control
set num_threads=1
tran 10n 2u
write tran.raw v(a) v(b)
ac dec 5 1k 1meg
write ac.raw v(b)
set filetype=ascii
setplot tran1
write tran_ascii.raw v(a) v(b)
setplot ac1
write ac_ascii.raw v(b)
.endc
.end
