Divider with a ramp for the ngspice runner
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
r2 b 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10p 1n
wrdata divider.txt v(a) v(b) i(v1)
.endc
.end
