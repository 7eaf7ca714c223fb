Measurement that cannot succeed, ngspice still exits 0
v1 a 0 pwl(0 0 1n 1)
r1 a 0 1k

.control
set num_threads=1
tran 10p 1n
meas tran crossing when v(a)=5 rise=1
.endc
.end
