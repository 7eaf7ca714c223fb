Ideal switch into an LC with a tiny capacitor, which stalls the time step
.model fast_switch sw vt=0.5 vh=0 ron=1e-6 roff=1e12
v1 c 0 pulse(0 1 0 1f 1f 1n 2n)
s1 a 0 c 0 fast_switch
v2 b 0 1
l1 b a 1u
c1 a 0 1e-18
.options reltol=1e-9 abstol=1e-20 vntol=1e-15 chgtol=1e-25

.control
set num_threads=1
tran 1p 10n
.endc
.end
