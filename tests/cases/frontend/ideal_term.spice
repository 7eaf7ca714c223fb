* Ideal stand-ins for the pad and termination, used to check the termination bench's measurements
.param ideal_rp=50 ideal_rn=50 ideal_cpad=200f

.subckt rx_pad pad vdd vss
c1 pad vss {ideal_cpad}
.ends

.subckt rx_term inp inn vss
rp inp ct {ideal_rp}
rn inn ct {ideal_rn}
c1 ct vss 2p
.ends
