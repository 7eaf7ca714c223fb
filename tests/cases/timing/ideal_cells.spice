* Ideal stand-ins for the first-tap loop cells, used to check the timing bench's measurements
.param ideal_sa_delay=100p ideal_sa_small_extra=0 ideal_sa_tiny_extra=0 ideal_sa_least_extra=0 ideal_sa_offset=0.37m
.param ideal_q_rise=60p ideal_q_fall=60p ideal_qb_rise=60p ideal_qb_fall=60p
.param ideal_never_set=0 ideal_polarity=1 ideal_c_early=100f ideal_c_late=100f
.param ideal_gain=0.8 ideal_bias=1

.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
r1 r0 r1 399.58
.ends

* SWITCHES OF ABOUT 500 OHM FOR THE CLOCK DRIVER
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0 mult=1
bon d s i = 1m*(1 + tanh((v(g) - v(s) - 0.9)/20m))*v(d, s)
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
bon s d i = 1m*(1 + tanh((v(s) - v(g) - 0.9)/20m))*v(s, d)
.ends

* CODE TO THRESHOLD
.subckt thr_dac d7 d6 d5 d4 d3 d2 d1 d0 thp thn ib vdd vss
rib ib vss 10k
bcode code vss v = -128*u(v(d7)-0.9) + 64*u(v(d6)-0.9) + 32*u(v(d5)-0.9) + 16*u(v(d4)-0.9)
+ + 8*u(v(d3)-0.9) + 4*u(v(d2)-0.9) + 2*u(v(d1)-0.9) + u(v(d0)-0.9)
bthp thp vss v = 1.35 + 0.5*3.5m*v(ib)/0.1*v(code)
bthn thn vss v = 1.35 - 0.5*3.5m*v(ib)/0.1*v(code)
.ends

* COMPARATOR WITH A KNOWN DELAY
* Decisions closer than 12 mV to the threshold take ideal_sa_small_extra longer, closer than 4 mV
* ideal_sa_tiny_extra more and closer than 1 mV ideal_sa_least_extra more. ideal_sa_offset is
* referred to the input, and its default keeps the trip off the points that the bench's trip search
* probes first.
.subckt strongarm inp inn thp thn clk outp outn vdd vss
bdrive drive vss v = v(inp) - v(inn) - v(thp) + v(thn) - ideal_sa_offset
bdecision decision vss v = 0.5*(1 + tanh(v(drive)/10u))
bsmall small vss v = 0.5*(1 + tanh((12m - abs(v(drive)))/0.1m))
btiny tiny vss v = 0.5*(1 + tanh((4m - abs(v(drive)))/0.1m))
bleast least vss v = 0.5*(1 + tanh((1m - abs(v(drive)))/0.1m))
benable enable vss v = 0.5*(1 + tanh((v(clk) - 0.5*v(vdd))/10m))
bn nsource vss v = 2*v(vdd)*(1 - v(enable)*v(decision))
bp psource vss v = 2*v(vdd)*(1 - v(enable)*(1 - v(decision)))
xn0 nsource n0 vss delay_line td={ideal_sa_delay}
xp0 psource p0 vss delay_line td={ideal_sa_delay}
xn1 nsource n1 vss delay_line td={ideal_sa_delay + ideal_sa_small_extra}
xp1 psource p1 vss delay_line td={ideal_sa_delay + ideal_sa_small_extra}
xn2 nsource n2 vss delay_line td={ideal_sa_delay + ideal_sa_small_extra + ideal_sa_tiny_extra}
xp2 psource p2 vss delay_line td={ideal_sa_delay + ideal_sa_small_extra + ideal_sa_tiny_extra}
xn3 nsource n3 vss delay_line td={ideal_sa_delay + ideal_sa_small_extra + ideal_sa_tiny_extra + ideal_sa_least_extra}
xp3 psource p3 vss delay_line td={ideal_sa_delay + ideal_sa_small_extra + ideal_sa_tiny_extra + ideal_sa_least_extra}
bout_n outn vss v = v(least) > 0.5 ? v(n3) : v(tiny) > 0.5 ? v(n2) : v(small) > 0.5 ? v(n1) : v(n0)
bout_p outp vss v = v(least) > 0.5 ? v(p3) : v(tiny) > 0.5 ? v(p2) : v(small) > 0.5 ? v(p1) : v(p0)
.ends

* MATCHED LINE, HALF THE SOURCE AT ITS END
.subckt delay_line in out vss td=100p
r1 in line 50
t1 line vss out vss z0=50 td={td}
r2 out vss 50
.ends

* SR LATCH WITH KNOWN EDGE DELAYS
* The larger of two delayed copies rises with the shorter delay and falls with the longer.
.subckt sr_latch sn rn q qb qo vdd vss
bstate vss state i = 1m*((1 - ideal_never_set)*0.5*(1 + tanh((0.5*v(vdd) - v(sn))/10m))*(v(vdd) - v(state))
+ - 0.5*(1 + tanh((0.5*v(vdd) - v(rn))/10m))*v(state))
cstate state vss 1f
rhold state vss 100meg
bq1 q1s vss v = 2*v(state)
bq2 q2s vss v = 2*v(state)
bqb1 qb1s vss v = 2*(v(vdd) - v(state))
bqb2 qb2s vss v = 2*(v(vdd) - v(state))
rq1 q1s q1l 50
rq2 q2s q2l 50
rqb1 qb1s qb1l 50
rqb2 qb2s qb2l 50
tq1 q1l vss q1 vss z0=50 td={min(ideal_q_rise, ideal_q_fall)}
tq2 q2l vss q2 vss z0=50 td={max(ideal_q_rise, ideal_q_fall)}
tqb1 qb1l vss qb1 vss z0=50 td={min(ideal_qb_rise, ideal_qb_fall)}
tqb2 qb2l vss qb2 vss z0=50 td={max(ideal_qb_rise, ideal_qb_fall)}
rq1load q1 vss 50
rq2load q2 vss 50
rqb1load qb1 vss 50
rqb2load qb2 vss 50
bq q vss v = ideal_q_rise < ideal_q_fall ? max(v(q1), v(q2)) : min(v(q1), v(q2))
bqb qb vss v = ideal_qb_rise < ideal_qb_fall ? max(v(qb1), v(qb2)) : min(v(qb1), v(qb2))
bqo qo vss v = v(q)
.ends

* STEERING BY THE MEAN OF Q AND NOT QB
* The source node is held at 0.7 V and its current is copied into dp and dn.
.subckt tap_switch q qb dp dn is vss
vhold is vss 0.7
bshare share vss v = 0.5 + 0.5*ideal_polarity*(0.5*tanh((v(q) - 0.9)/20m) - 0.5*tanh((v(qb) - 0.9)/20m))
bp dp vss i = -v(share)*i(vhold)
bn dn vss i = -(1 - v(share))*i(vhold)
.ends

* CODE TIMES A UNIT CURRENT OF 2 UA
.subckt tap_dac b4 b3 b2 b1 b0 iout icomp ib vdd vss
rib ib vss 10k
bcode code vss v = 16*u(v(b4)-0.9) + 8*u(v(b3)-0.9) + 4*u(v(b2)-0.9) + 2*u(v(b1)-0.9) + u(v(b0)-0.9)
bout iout vss i = 2u*v(ib)/0.1*v(code)
bcomp icomp vss i = 2u*v(ib)/0.1*(31 - v(code))
.ends

* UNITY BUFFER
.subckt ctle inp inn outp outn cal boost1 boost0 lfeq1 lfeq0 ib vdd vss
rib ib vss 10k
ep outp vss inp vss 1
en outn vss inn vss 1
.ends

* LOADS OF 400 OHM
* A fixed transconductance sets the gain. The tests give copy b's other-half summer the second
* stand-in, so each copy gets its own time constant.
.subckt summer inp inn outp outn ib vdd vss
rib ib vss 10k
rl1 vdd outp 400
rl2 vdd outn 400
bp outp vss i = 0.75m*v(ib)/0.2 - ideal_gain/400*0.5*(v(inp) - v(inn))
bn outn vss i = 0.75m*v(ib)/0.2 + ideal_gain/400*0.5*(v(inp) - v(inn))
c1 outp vss {ideal_c_early}
c2 outn vss {ideal_c_early}
.ends

.subckt summer_late inp inn outp outn ib vdd vss
rib ib vss 10k
rl1 vdd outp 400
rl2 vdd outn 400
bp outp vss i = 0.75m*v(ib)/0.2 - ideal_gain/400*0.5*(v(inp) - v(inn))
bn outn vss i = 0.75m*v(ib)/0.2 + ideal_gain/400*0.5*(v(inp) - v(inn))
c1 outp vss {ideal_c_late}
c2 outn vss {ideal_c_late}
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
