* Ideal stand-ins for the kickback bench cells, used to check its measurements
.param ideal_kick_odd=3m ideal_kick_even=3m ideal_gain=1 ideal_sa_dead=0 ideal_bias=1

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

* CODE TO THRESHOLD, 3.5 MV PER CODE
.subckt thr_dac d7 d6 d5 d4 d3 d2 d1 d0 thp thn ib vdd vss
rib ib vss 10k
bcode code vss v = -128*u(v(d7)-0.9) + 64*u(v(d6)-0.9) + 32*u(v(d5)-0.9) + 16*u(v(d4)-0.9)
+ + 8*u(v(d3)-0.9) + 4*u(v(d2)-0.9) + 2*u(v(d1)-0.9) + u(v(d0)-0.9)
bthp thp vss v = 1.35 + 0.5*3.5m*v(ib)/0.1*v(code)
bthn thn vss v = 1.35 - 0.5*3.5m*v(ib)/0.1*v(code)
.ends

* UNITY BUFFER
.subckt ctle inp inn outp outn cal boost1 boost0 lfeq1 lfeq0 ib vdd vss
rib ib vss 10k
ep outp vss inp vss 1
en outn vss inn vss 1
.ends

* TRANSCONDUCTANCE INTO 400 OHM LOADS
.subckt summer inp inn outp outn ib vdd vss
rib ib vss 10k
rl1 vdd outp 400
rl2 vdd outn 400
bp outp vss i = 1m - 0.5*ideal_gain*(v(inp) - v(inn))/400
bn outn vss i = 1m + 0.5*ideal_gain*(v(inp) - v(inn))/400
c1 outp vss 10f
c2 outn vss 10f
.ends

* NO TAP CURRENT
.subckt tap_dac b4 b3 b2 b1 b0 iout icomp ib vdd vss
rib ib vss 10k
rout iout vss 1meg
rcomp icomp vss 1meg
.ends
.subckt tap_switch q qb dp dn is vss
ris is vss 1meg
.ends
.subckt sr_latch sn rn q qb qo vdd vss
rq q vss 1meg
rqb qb vss 1meg
rqo qo vss 1meg
.ends

* LIVE COMPARATOR WITH A KNOWN KICK
* While the clock is high each copy sources a quarter of the kick into inp through the 400 ohm load,
* with one size on even edges (the first at 1.0 ns) and another on odd edges.
.subckt strongarm inp inn thp thn clk outp outn vdd vss
benable enable vss v = 0.5*(1 + tanh((v(clk) - 0.5*v(vdd))/10m))
bparity parity vss v = floor((time - 0.2n)/1.6n) - 2*floor(floor((time - 0.2n)/1.6n)/2)
bkick vss inp i = v(enable)*(v(parity) > 0.5 ? ideal_kick_odd : ideal_kick_even)/1600
bdecision decision vss v = 0.5*(1 + tanh((v(inp) - v(inn) - v(thp) + v(thn))/1m))
bp outp vss v = (1 - ideal_sa_dead)*v(vdd)*(1 - v(enable)*(1 - v(decision))) + ideal_sa_dead*v(vdd)
bn outn vss v = (1 - ideal_sa_dead)*v(vdd)*(1 - v(enable)*v(decision)) + ideal_sa_dead*v(vdd)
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
