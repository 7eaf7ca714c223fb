* Ideal stand-ins for the kickback bench cells, used to check its measurements
.param ideal_kick_odd=3m ideal_kick_even=3m ideal_gain=1 ideal_sa_dead=0

.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
r1 r0 r1 399.58
.ends

* SWITCHES OF ABOUT 500 OHM FOR THE CLOCK DRIVER
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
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
