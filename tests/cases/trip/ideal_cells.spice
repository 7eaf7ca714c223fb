* Ideal stand-ins for the trip deck's cells, used to check the StrongARM trip search
.param ideal_offset=5m ideal_ratio=1 ideal_stuck=0

.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
r1 r0 r1 399.58
.ends

* BUFFERS WITH A 100 PS DELAY
.subckt clkbuf ck0 ck180 cke cko cked ckod vdd vss
be be vss v = 2*v(ck0)
bo bo vss v = 2*v(ck180)
re be bel 50
ro bo bol 50
te bel vss cke vss z0=50 td=100p
to bol vss cko vss z0=50 td=100p
rel cke vss 50
rol cko vss 50
bed cked vss v = v(cke)
bod ckod vss v = v(cko)
.ends

* CODE TO THRESHOLD, 3.5 MV PER CODE
.subckt thr_dac d7 d6 d5 d4 d3 d2 d1 d0 thp thn ib vdd vss
rib ib vss 10k
bcode code vss v = -128*u(v(d7)-0.9) + 64*u(v(d6)-0.9) + 32*u(v(d5)-0.9) + 16*u(v(d4)-0.9)
+ + 8*u(v(d3)-0.9) + 4*u(v(d2)-0.9) + 2*u(v(d1)-0.9) + u(v(d0)-0.9)
bthp thp vss v = 1.35 + 0.5*3.5m*v(ib)/0.1*v(code)
bthn thn vss v = 1.35 - 0.5*3.5m*v(ib)/0.1*v(code)
.ends

* COMPARATOR WITH A KNOWN TRIP
* The input trips at ideal_ratio times the threshold pair's voltage plus ideal_offset. With ideal_stuck
* set it decides 0 whatever the input.
.subckt strongarm inp inn thp thn clk outp outn vdd vss
bdrive drive vss v = v(inp) - v(inn) - ideal_ratio*(v(thp) - v(thn)) - ideal_offset
bdecision decision vss v = (1 - ideal_stuck)*0.5*(1 + tanh(v(drive)/10u))
benable enable vss v = 0.5*(1 + tanh((v(clk) - 0.5*v(vdd))/10m))
bp outp vss v = v(vdd)*(1 - v(enable)*(1 - v(decision)))
bn outn vss v = v(vdd)*(1 - v(enable)*v(decision))
.ends

* SET BY A LOW SN, RESET BY A LOW RN
.subckt sr_latch sn rn q qb qo vdd vss
bstate vss state i = 1m*(0.5*(1 + tanh((0.5*v(vdd) - v(sn))/10m))*(v(vdd) - v(state))
+ - 0.5*(1 + tanh((0.5*v(vdd) - v(rn))/10m))*v(state))
cstate state vss 1f
rhold state vss 100meg
bq q vss v = v(state)
bqb qb vss v = v(vdd) - v(state)
bqo qo vss v = v(state)
.ends

* BIAS
* Copies of iref: 0.2 for each DAC, as the cell gives them at tt, and the rest sunk.
.subckt bias iref ib_ctle ib_sume ib_sumo ib_tape0 ib_tape1 ib_tape2 ib_tapo0 ib_tapo1 ib_tapo2 ib_thre0 ib_thre1
+ ib_thre2 ib_thre3 ib_thro0 ib_thro1 ib_thro2 ib_thro3 vdd vss
vsense iref ref 0
rref ref vss 10k
fthre0 vdd ib_thre0 vsense 0.2
fthre1 vdd ib_thre1 vsense 0.2
fthre2 vdd ib_thre2 vsense 0.2
fthre3 vdd ib_thre3 vsense 0.2
fthro0 vdd ib_thro0 vsense 0.2
fthro1 vdd ib_thro1 vsense 0.2
fthro2 vdd ib_thro2 vsense 0.2
fthro3 vdd ib_thro3 vsense 0.2
.ends
