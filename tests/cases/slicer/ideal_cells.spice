* Ideal stand-ins for the slicer cells, used to check the benches' measurements
.param ideal_lsb=3.5m ideal_vos=20m ideal_flat=0
.param ideal_bump_code=1000 ideal_bump=0 ideal_bump2_code=1000 ideal_bump2=0
.param ideal_sa_delay=100p ideal_q_rise=60p ideal_q_fall=120p ideal_qb_rise=80p ideal_qb_fall=40p
.param ideal_bias=1 ideal_settle=0 ideal_rise=2k ideal_fall=2k

.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
r1 r0 r1 2920
.ends

* MIRROR INPUT AS A PLAIN LOAD
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0 mult=1
rds d s 10k
.ends

.subckt tap_switch q qb dp dn is vss
rq q vss 1meg
rqb qb vss 1meg
ris is vss 10k
.ends

.subckt tap_dac b4 b3 b2 b1 b0 iout icomp ib vdd vss
rib ib vss 10k
rout iout vss 1meg
rcomp icomp vss 1meg
.ends

* CODE TO THRESHOLD
* The LSB scales with ib, so a bench that drops the 10 uA reference shows a wrong LSB. With
* ideal_settle=1 the output follows the code with a time constant of ideal_rise times 1 pF as the code
* rises and ideal_fall times 1 pF as it falls.
.subckt thr_dac d7 d6 d5 d4 d3 d2 d1 d0 thp thn ib vdd vss
rib ib vss 10k
isupply vdd vss 100u
bcode code vss v = -128*u(v(d7)-0.9) + 64*u(v(d6)-0.9) + 32*u(v(d5)-0.9) + 16*u(v(d4)-0.9)
+ + 8*u(v(d3)-0.9) + 4*u(v(d2)-0.9) + 2*u(v(d1)-0.9) + u(v(d0)-0.9)
bstep step vss v = ideal_lsb*v(ib)/0.1*((1-ideal_flat)*v(code)
+ + ideal_bump*u(0.5-abs(v(code)-ideal_bump_code)) + ideal_bump2*u(0.5-abs(v(code)-ideal_bump2_code)))
bstepsrc stepsrc vss v = 0.5*v(step)
brstep stepsrc slow i = v(stepsrc, slow)/(ideal_fall + (ideal_rise - ideal_fall)*0.5*(1 + tanh(v(stepsrc, slow)/1m)))
cstep slow vss 1p
bthp thp vss v = 1.35 + (ideal_settle > 0.5 ? v(slow) : 0.5*v(step))
bthn thn vss v = 1.35 - (ideal_settle > 0.5 ? v(slow) : 0.5*v(step))
.ends

* COMPARATOR WITH A KNOWN OFFSET AND DELAY
.subckt strongarm inp inn thp thn clk outp outn vdd vss
bdecision decision vss v = 0.5*(1 + tanh((v(inp) - v(inn) - v(thp) + v(thn) - ideal_vos)/20u))
benable enable vss v = 0.5*(1 + tanh((v(clk) - 0.5*v(vdd))/10m))
bn nsource vss v = 2*v(vdd)*(1 - v(enable)*v(decision))
bp psource vss v = 2*v(vdd)*(1 - v(enable)*(1 - v(decision)))
rn nsource nline 50
rp psource pline 50
tn nline vss outn vss z0=50 td={ideal_sa_delay}
tp pline vss outp vss z0=50 td={ideal_sa_delay}
rnload outn vss 50
rpload outp vss 50
.ends

* SR LATCH WITH KNOWN EDGE DELAYS
* The larger of two delayed copies rises with the shorter delay and falls with the longer.
.subckt sr_latch sn rn q qb qo vdd vss
bstate vss state i = 1m*(0.5*(1 + tanh((0.5*v(vdd) - v(sn))/10m))*(v(vdd) - v(state))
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
