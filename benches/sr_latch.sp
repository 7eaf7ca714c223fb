StrongARM and SR latch timing at 20 mV and 8 mV overdrive

* SUPPLIES
vdd vdd 0 {vdd}

* BIAS
* The slicer's threshold DAC takes ib_thre0, and the tap DAC behind its latch load ib_tapo0.
iiref 0 iref 50u
xbias iref ib_ctle ib_sume ib_sumo ib_tape0 ib_tape1 ib_tape2 ib_tapo0 ib_tapo1 ib_tapo2
+ ib_thre0 ib_thre1 ib_thre2 ib_thre3 ib_thro0 ib_thro1 ib_thro2 ib_thro3 vdd 0 bias

* UNUSED BIAS OUTPUTS
* Each ends in a copy of the mirror input that takes it in the lane.
xlctle ib_ctle ib_ctle 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlsume ib_sume ib_sume 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlsumo ib_sumo ib_sumo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xltape0 ib_tape0 ib_tape0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xltape1 ib_tape1 ib_tape1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xltape2 ib_tape2 ib_tape2 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xltapo1 ib_tapo1 ib_tapo1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xltapo2 ib_tapo2 ib_tapo2 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xlthre1 ib_thre1 ib_thre1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthre2 ib_thre2 ib_thre2 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthre3 ib_thre3 ib_thre3 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthro0 ib_thro0 ib_thro0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthro1 ib_thro1 ib_thro1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthro2 ib_thro2 ib_thro2 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthro3 ib_thro3 ib_thro3 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* THRESHOLD AT CODE 0
xdac 0 0 0 0 0 0 0 0 thp thn ib_thre0 vdd 0 thr_dac

* CLOCK
* Rising edges at 1.0 ns + k*1.6 ns, 100 ps ramps through 50 ohm.
vclk clks 0 pulse(0 {vdd} 0.95n 100p 100p 700p 1.6n)
rclk clks clk 50

* INPUT
* Differential steps of -20, +20, -20, -8, +8, -8 mV around 1.35 V, changed during precharge.
vinp inps 0 pwl(0 1.34 2.1n 1.34 2.2n 1.36 3.7n 1.36 3.8n 1.34 5.3n 1.34 5.4n 1.346 6.9n 1.346 7.0n 1.354 8.5n 1.354 8.6n 1.346)
vinn inns 0 pwl(0 1.36 2.1n 1.36 2.2n 1.34 3.7n 1.34 3.8n 1.36 5.3n 1.36 5.4n 1.354 6.9n 1.354 7.0n 1.346 8.5n 1.346 8.6n 1.354)
xrinp inps inp 0 sky130_fd_pr__res_high_po w=5.73 l=5.77 $ a summer load, so the slicer sees the summer's output resistance
xrinn inns inn 0 sky130_fd_pr__res_high_po w=5.73 l=5.77

* DUT
xsa inp inn thp thn clk outp outn vdd 0 strongarm
xlatch outn outp q qb qo vdd 0 sr_latch

* TAP SWITCH LOAD
* The latch steers the other half's tap DAC at code 31 into a node held at the summer output
* common mode, and its unused share goes there through the compensation switch.
vtap tapd 0 1.35
xtapdac vdd vdd vdd vdd vdd tapis tapic ib_tapo0 vdd 0 tap_dac
xtap q qb tapd tapd tapis 0 tap_switch
xtapcomp vdd vdd tapd tapd tapic 0 tap_switch
cw_q q 0 10f $ wire estimate
cw_qb qb 0 10f $ wire estimate
cw_qo qo 0 10f $ wire estimate

.control
set num_threads=1
tran 2p 10.5n
let vh = v(vdd)[0] / 2
let bad = 0

* CYCLE 2, 20 MV RISING DECISION
let tclk = -1
let tsa = -1
let tq = -1
let tqb = -1
meas tran tclk when v(clk)=$&vh rise=1 from=2.5n to=3.0n
meas tran tsa when v(outn)=$&vh fall=1 from=2.5n to=3.5n
meas tran tq when v(q)=$&vh rise=1 from=2.5n to=3.5n
meas tran tqb when v(qb)=$&vh fall=1 from=2.5n to=3.5n
if tclk < 0 | tsa < 0 | tq < 0 | tqb < 0
  let bad = 1
end
let sa_up20 = tsa - tclk
let q_up20 = tq - tclk
let qb_up20 = tqb - tclk

* CYCLE 3, 20 MV FALLING DECISION
let tclk = -1
let tsa = -1
let tq = -1
let tqb = -1
meas tran tclk when v(clk)=$&vh rise=1 from=4.1n to=4.6n
meas tran tsa when v(outp)=$&vh fall=1 from=4.1n to=5.1n
meas tran tq when v(q)=$&vh fall=1 from=4.1n to=5.1n
meas tran tqb when v(qb)=$&vh rise=1 from=4.1n to=5.1n
if tclk < 0 | tsa < 0 | tq < 0 | tqb < 0
  let bad = 1
end
let sa_dn20 = tsa - tclk
let q_dn20 = tq - tclk
let qb_dn20 = tqb - tclk

* CYCLE 5, 8 MV RISING DECISION
let tclk = -1
let tsa = -1
let tq = -1
let tqb = -1
meas tran tclk when v(clk)=$&vh rise=1 from=7.3n to=7.8n
meas tran tsa when v(outn)=$&vh fall=1 from=7.3n to=8.2n
meas tran tq when v(q)=$&vh rise=1 from=7.3n to=8.3n
meas tran tqb when v(qb)=$&vh fall=1 from=7.3n to=8.3n
if tclk < 0 | tsa < 0 | tq < 0 | tqb < 0
  let bad = 1
end
let sa_up8 = tsa - tclk
let q_up8 = tq - tclk
let qb_up8 = tqb - tclk

* CYCLE 6, 8 MV FALLING DECISION
let tclk = -1
let tsa = -1
let tq = -1
let tqb = -1
meas tran tclk when v(clk)=$&vh rise=1 from=8.9n to=9.4n
meas tran tsa when v(outp)=$&vh fall=1 from=8.9n to=9.8n
meas tran tq when v(q)=$&vh fall=1 from=8.9n to=9.9n
meas tran tqb when v(qb)=$&vh rise=1 from=8.9n to=9.9n
if tclk < 0 | tsa < 0 | tq < 0 | tqb < 0
  let bad = 1
end
let sa_dn8 = tsa - tclk
let q_dn8 = tq - tclk
let qb_dn8 = tqb - tclk

* WORST OF BOTH DECISIONS
if bad = 1
  echo "sr_latch: an edge was not found, no figures printed"
  quit 1
end
let sa_20mv_ps = 1e12 * max(sa_up20, sa_dn20)
let q_20mv_ps = 1e12 * max(q_up20, q_dn20)
let qb_20mv_ps = 1e12 * max(qb_up20, qb_dn20)
let latch_later_ps = 1e12 * max(max(q_up20, qb_up20) - sa_up20, max(q_dn20, qb_dn20) - sa_dn20)
let sa_8mv_ps = 1e12 * max(sa_up8, sa_dn8)
let q_8mv_ps = 1e12 * max(q_up8, q_dn8)
let qb_8mv_ps = 1e12 * max(qb_up8, qb_dn8)
let latch_later_8mv_ps = 1e12 * max(max(q_up8, qb_up8) - sa_up8, max(q_dn8, qb_dn8) - sa_dn8)
echo "sa_20mv_ps = $&sa_20mv_ps"
echo "q_20mv_ps = $&q_20mv_ps"
echo "qb_20mv_ps = $&qb_20mv_ps"
echo "latch_later_ps = $&latch_later_ps"
echo "sa_8mv_ps = $&sa_8mv_ps"
echo "q_8mv_ps = $&q_8mv_ps"
echo "qb_8mv_ps = $&qb_8mv_ps"
echo "latch_later_8mv_ps = $&latch_later_8mv_ps"
.endc
.end
