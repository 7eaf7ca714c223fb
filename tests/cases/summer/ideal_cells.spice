* Ideal stand-ins for the summer and tap cells, used to check the summer bench's measurements
.param ideal_gain=0.8 ideal_iu=6u ideal_comp=1 ideal_polarity=1 ideal_leak=0
.param ideal_bump_code=1000 ideal_bump=0
.param ideal_set_lag=1p ideal_reset_lag=1p ideal_never_set=0 ideal_bias=1 ideal_va=1e9

.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
r1 r0 r1 399.58
.ends

* MIRROR INPUT AS A PLAIN LOAD
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0 mult=1
rds d s 10k
.ends

* UNITY BUFFER
.subckt ctle inp inn outp outn cal boost1 boost0 lfeq1 lfeq0 ib vdd vss
rib ib vss 10k
ep outp vss inp vss 1
en outn vss inn vss 1
.ends

* LOADS OF 400 OHM AND 100 FF WITH A FIXED TRANSCONDUCTANCE
* The tail current scales with ib, so a bench that drops the 20 uA reference shows a wrong level.
.subckt summer inp inn outp outn ib vdd vss
rib ib vss 10k
rl1 vdd outp 400
rl2 vdd outn 400
c1 outp vss 100f
c2 outn vss 100f
bp outp vss i = 0.75m*v(ib)/0.2 - ideal_gain/400*0.5*(v(inp) - v(inn))
bn outn vss i = 0.75m*v(ib)/0.2 + ideal_gain/400*0.5*(v(inp) - v(inn))
.ends

* CODE TIMES A UNIT CURRENT
.subckt tap_dac b4 b3 b2 b1 b0 iout icomp ib vdd vss
rib ib vss 10k
bcode code vss v = 16*u(v(b4)-0.9) + 8*u(v(b3)-0.9) + 4*u(v(b2)-0.9) + 2*u(v(b1)-0.9) + u(v(b0)-0.9)
bout iout vss i = ideal_iu*v(ib)/0.1*(v(code) + ideal_bump*u(0.5 - abs(v(code) - ideal_bump_code))
+ + ideal_leak*u(0.5 - v(code)))
bcomp icomp vss i = ideal_comp*ideal_iu*v(ib)/0.1*(31 - v(code))
.ends

* STEERING BY THE MEAN OF Q AND NOT QB
* The source node is held at 0.7 V and its current is copied into dp and dn. Each drain has an output
* conductance of its current over ideal_va, as an Early voltage gives.
.subckt tap_switch q qb dp dn is vss
vhold is vss 0.7
bshare share vss v = 0.5 + 0.5*ideal_polarity*(0.5*tanh((v(q) - 0.9)/20m) - 0.5*tanh((v(qb) - 0.9)/20m))
bp dp vss i = -v(share)*i(vhold)*(1 + v(dp)/ideal_va)
bn dn vss i = -(1 - v(share))*i(vhold)*(1 + v(dn)/ideal_va)
.ends

* SR LATCH WITH A SET OR RESET LAG ON QB
* The smaller of two delayed copies rises with the longer delay, the larger with the shorter.
.subckt sr_latch sn rn q qb qo vdd vss
bstate vss state i = 1m*((1 - ideal_never_set)*0.5*(1 + tanh((0.5*v(vdd) - v(sn))/10m))*(v(vdd) - v(state))
+ - 0.5*(1 + tanh((0.5*v(vdd) - v(rn))/10m))*v(state))
cstate state vss 1f
rhold state vss 100meg
bq qsrc vss v = 2*v(state)
rq qsrc qline 50
tq qline vss q vss z0=50 td=20p
rqload q vss 50
bset setsrc vss v = 2*v(state)
breset resetsrc vss v = 2*v(state)
rset setsrc setline 50
rreset resetsrc resetline 50
tset setline vss setcopy vss z0=50 td={20p + ideal_set_lag}
treset resetline vss resetcopy vss z0=50 td={20p + ideal_reset_lag}
rsetload setcopy vss 50
rresetload resetcopy vss 50
bqb qb vss v = v(vdd) - (ideal_set_lag >= ideal_reset_lag ? min(v(setcopy), v(resetcopy)) : max(v(setcopy), v(resetcopy)))
rqo q qo 1k
rqoload qo vss 1meg
.ends

* SLICER INPUTS WITH NO LOAD
.subckt strongarm inp inn thp thn clk outp outn vdd vss
rp outp vss 1meg
rn outn vss 1meg
.ends

* BIAS
* Copies of iref, scaled by ideal_bias: one for the CTLE, 0.4 for each summer and 0.2 for each DAC,
* as the cell gives them at tt.
.subckt bias iref ib_ctle ib_sume ib_sumo ib_tape0 ib_tape1 ib_tape2 ib_tapo0 ib_tapo1 ib_tapo2 ib_thre0 ib_thre1
+ ib_thre2 ib_thre3 ib_thro0 ib_thro1 ib_thro2 ib_thro3 vdd vss
vsense iref ref 0
rref ref vss 10k
fctle vdd ib_ctle vsense {ideal_bias}
fsume vdd ib_sume vsense {0.4*ideal_bias}
fsumo vdd ib_sumo vsense {0.4*ideal_bias}
ftape0 vdd ib_tape0 vsense {0.2*ideal_bias}
ftape1 vdd ib_tape1 vsense {0.2*ideal_bias}
ftape2 vdd ib_tape2 vsense {0.2*ideal_bias}
ftapo0 vdd ib_tapo0 vsense {0.2*ideal_bias}
ftapo1 vdd ib_tapo1 vsense {0.2*ideal_bias}
ftapo2 vdd ib_tapo2 vsense {0.2*ideal_bias}
fthre0 vdd ib_thre0 vsense {0.2*ideal_bias}
fthre1 vdd ib_thre1 vsense {0.2*ideal_bias}
fthre2 vdd ib_thre2 vsense {0.2*ideal_bias}
fthre3 vdd ib_thre3 vsense {0.2*ideal_bias}
fthro0 vdd ib_thro0 vsense {0.2*ideal_bias}
fthro1 vdd ib_thro1 vsense {0.2*ideal_bias}
fthro2 vdd ib_thro2 vsense {0.2*ideal_bias}
fthro3 vdd ib_thro3 vsense {0.2*ideal_bias}
.ends
