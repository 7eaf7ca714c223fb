* Ideal stand-ins for the slicer bank bench: three slicers with set flip points
.param ideal_flip0=0 ideal_flip1=0 ideal_flip2=0 ideal_bias=1

.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
r1 r0 r1 399.58
.ends

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0 mult=1
bon d s i = 1m*(1 + tanh((v(g) - v(s) - 0.9)/20m))*v(d, s)
.ends

* SLICER
* The decision follows the input while the clock is high and holds while it is low. Each output
* falls or rises through 30 ps, so the bench finds its edges after the clock edge.
.subckt ideal_slicer inp inn clk q qb outp outn vdd vss flip=0
benable enable vss v = 0.5*(1 + tanh((v(clk) - 0.5*v(vdd))/10m))
bdecision decision vss v = 0.5*(1 + tanh((v(inp) - v(inn) - flip)/10u))
bstate vss state i = 1m*v(enable)*(v(decision)*v(vdd) - v(state))
cstate state vss 10f
rhold state vss 100meg
bn nsource vss v = v(vdd)*(1 - v(enable)*v(decision))
bp psource vss v = v(vdd)*(1 - v(enable)*(1 - v(decision)))
rn nsource outn 300
rp psource outp 300
cn outn vss 100f
cp outp vss 100f
bq qsource vss v = v(state)
bqb qbsource vss v = v(vdd) - v(state)
rq qsource q 300
rqb qbsource qb 300
cq q vss 100f
cqb qb vss 100f
.ends

* BANK AT CODE 0
.subckt slicer_bank inp inn clk c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+ c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 ib0 ib1 ib2 t0 t1 t2 dp dn is0 is1 is2 vdd vss
x0 inp inn clk q0 qb0 outp0 outn0 vdd vss ideal_slicer flip={ideal_flip0}
x1 inp inn clk q1 qb1 outp1 outn1 vdd vss ideal_slicer flip={ideal_flip1}
x2 inp inn clk q2 qb2 outp2 outn2 vdd vss ideal_slicer flip={ideal_flip2}
rib0 ib0 vss 10k
rib1 ib1 vss 10k
rib2 ib2 vss 10k
bt0 t0 vss v = v(q0)
bt1 t1 vss v = v(q1)
bt2 t2 vss v = v(q2)
vis0 is0 vss 0.7
vis1 is1 vss 0.7
vis2 is2 vss 0.7
.ends

* BIAS, TAP DAC AND TAP SWITCH LOADS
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

.subckt tap_dac b4 b3 b2 b1 b0 iout icomp ib vdd vss
rib ib vss 10k
riout iout vss 10k
ricomp icomp vss 10k
.ends

.subckt tap_switch q qb dp dn is vss
ris is vss 10k
.ends
