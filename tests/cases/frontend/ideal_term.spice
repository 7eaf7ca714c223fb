* Ideal stand-ins for the pad and termination, used to check the termination bench's measurements
.param ideal_rp=50 ideal_rn=50 ideal_ratio=1.05 ideal_cpad=200f ideal_cline=0
.param ideal_bend_low=0 ideal_bend_high=0 ideal_bend_sign=0

.subckt rx_pad pad vdd vss
c1 pad vss {ideal_cpad}
.ends

* Each side is ideal_rp or ideal_rn at code 4 and scales by ideal_ratio a code. A cubic term bends
* both sides' currents with the centre tap below or above 1.325 V, for one sign of the input or both.
.subckt rx_term inp inn term2 term1 term0 vdd vss
bcode code vss v = (v(term2) > v(vdd)/2 ? 4 : 0) + (v(term1) > v(vdd)/2 ? 2 : 0) + (v(term0) > v(vdd)/2 ? 1 : 0)
bbend bend vss v = (v(ct) < 1.325 ? {ideal_bend_low} : {ideal_bend_high})*({ideal_bend_sign}*v(inp,inn) >= 0 ? 1 : 0)
bp inp ct i = v(inp,ct)/({ideal_rp}*pow({ideal_ratio}, v(code) - 4)) + v(bend)*v(inp,ct)*v(inp,ct)*v(inp,ct)
bn inn ct i = v(inn,ct)/({ideal_rn}*pow({ideal_ratio}, v(code) - 4)) + v(bend)*v(inn,ct)*v(inn,ct)*v(inn,ct)
cp inp vss {ideal_cline}
cn inn vss {ideal_cline}
c1 ct vss 2p
.ends
