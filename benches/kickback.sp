Latrel StrongARM kickback on the summer output

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* BIAS
iiref 0 iref 50u
xbias iref ib_ctle ib_sum ib_sumo ib_tap0 ib_tap1 ib_tap2 ib_tapo0 ib_tapo1 ib_tapo2
+ ib_thr0 ib_thr1 ib_thr2 ib_thr3 ib_thro0 ib_thro1 ib_thro2 ib_thro3 vdd vss bias

* UNUSED BIAS OUTPUTS
* Each ends in a copy of the mirror input that takes it in the lane.
xlsumo ib_sumo ib_sumo vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xltapo0 ib_tapo0 ib_tapo0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xltapo1 ib_tapo1 ib_tapo1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xltapo2 ib_tapo2 ib_tapo2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xlthro0 ib_thro0 ib_thro0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthro1 ib_thro1 ib_thro1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthro2 ib_thro2 ib_thro2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthro3 ib_thro3 ib_thro3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* INPUT
* Plain sources behind 50 ohm drive the CTLE at boost 0. The control section sets the steady
* differential so that the summer output sits 6 mV below the threshold of slicer 0.
vcm cm 0 1.3
vdifp txp cm dc -0.12
vdifn cm txn dc -0.12
rtxp txp rxp 50
rtxn txn rxn 50
xctle rxp rxn ctlep ctlen vss vss vss vss vss ib_ctle vdd vss ctle
cw_ctlep ctlep vss 30f $ wire estimate, route to both summers
cw_ctlen ctlen vss 30f $ wire estimate, route to both summers

* CLOCK
* An inverted source with 100 ps ramps through 50 ohm drives a copy of the slicer clock driver's last
* stage, so the clock pin rises near 1.0 ns + k*1.6 ns with the edge of the real load.
vclk clks 0 pulse({vdd} 0 0.95n 100p 100p 700p 1.6n)
rclk clks clkin 50
xdrv_p clk clkin vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as in clkbuf
xdrv_n clk clkin vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
cw_clk clk vss 20f $ wire estimate

* SUMMER AND TAP DACS AT CODE 0
xsum ctlep ctlen sump sumn 0 0 0 0 0 is0 is1 is2 ib_sum ib_tap0 ib_tap1 ib_tap2 vdd vss summer_tap

* OTHER HALF TAP SWITCHES
* Held at a 1 decision, so their drains load the summer as in the lane.
xtap0 vdd 0 sump sumn is0 vss tap_switch
xtap1 vdd 0 sump sumn is1 vss tap_switch
xtap2 vdd 0 sump sumn is2 vss tap_switch

* SLICERS AT -34, 0, +34 AND +51 CODES
xthr0 vdd vdd 0 vdd vdd vdd vdd 0 thp0 thn0 ib_thr0 vdd vss thr_dac
xthr1 0 0 0 0 0 0 0 0 thp1 thn1 ib_thr1 vdd vss thr_dac
xthr2 0 0 vdd 0 0 0 vdd 0 thp2 thn2 ib_thr2 vdd vss thr_dac
xthr3 0 0 vdd vdd 0 0 vdd vdd thp3 thn3 ib_thr3 vdd vss thr_dac
xsa0 sump sumn thp0 thn0 clk outp0 outn0 vdd vss strongarm
xsa1 sump sumn thp1 thn1 clk outp1 outn1 vdd vss strongarm
xsa2 sump sumn thp2 thn2 clk outp2 outn2 vdd vss strongarm
xsa3 sump sumn thp3 thn3 clk outp3 outn3 vdd vss strongarm
xlatch0 outn0 outp0 q0 qb0 qo0 vdd vss sr_latch
xlatch1 outn1 outp1 q1 qb1 qo1 vdd vss sr_latch
xlatch2 outn2 outp2 q2 qb2 qo2 vdd vss sr_latch
xlatch3 outn3 outp3 q3 qb3 qo3 vdd vss sr_latch
cw_q0 q0 vss 10f $ wire estimate
cw_qb0 qb0 vss 10f $ wire estimate
cw_q1 q1 vss 10f $ wire estimate
cw_qb1 qb1 vss 10f $ wire estimate
cw_q2 q2 vss 10f $ wire estimate
cw_qb2 qb2 vss 10f $ wire estimate
cw_q3 q3 vss 10f $ wire estimate
cw_qb3 qb3 vss 10f $ wire estimate

.control
set num_threads=1
let fail = 0

* INPUT FOR A 6 MV MARGIN
* Two operating points give the gain from the CTLE input to the summer output, and the input is then
* set so that the output is 6 mV below the slicer 0 threshold. The clock is low here, so every slicer
* is in precharge.
let x1 = -0.26
let x2 = -0.22
let half = x1 / 2
alter vdifp dc = $&half
alter vdifn dc = $&half
op
let y1 = v(sump) - v(sumn)
let th = v(thp0) - v(thn0)
set first = "$&y1"
set threshold = "$&th"
let half = x2 / 2
alter vdifp dc = $&half
alter vdifn dc = $&half
op
let y2 = v(sump) - v(sumn)
let y1 = $first
let th = $threshold
let x1 = -0.26
let x2 = -0.22
let gain = (y2 - y1) / (x2 - x1)
if gain < 0.2
  echo "kickback: gain $&gain from the CTLE input is too low to set the input"
  let fail = 1
  let gain = 1
end
let x = x1 + (th - 0.006 - y1) / gain
let half = x / 2
alter vdifp dc = $&half
alter vdifn dc = $&half
set input_gain = "$&gain"

* TRANSIENT
* A largest step of 5 ps keeps the kick within 0.15 mV of a 2 ps run, and 10 ps lost 0.5 mV of it.
tran 1p 8.2n 0 5p
let dout = v(sump) - v(sumn)
let dthr = v(thp0) - v(thn0)
let vh = v(vdd)[0] / 2
let vlow = 0.2 * v(vdd)[0]
let vhigh = 0.8 * v(vdd)[0]

* EDGES 1 TO 5
let kick = 0
let margin = 0
let decided = 1
let edge = 1
while edge <= 5
  let tclk = -1
  meas tran tclk when v(clk)=$&vh rise=$&edge
  if tclk < 0
    echo "kickback: clock edge $&edge not found"
    let fail = 1
    let tclk = 1n
  end
  let tbase = tclk - 10p
  let tend = tclk + 100p
  let tdecide = tclk + 600p
  let base = -9
  let high = -9
  let low = 9
  let thbase = -9
  let outp_late = -1
  let outn_late = -1
  meas tran base find dout at=$&tbase
  meas tran thbase find dthr at=$&tbase
  meas tran high max dout from=$&tbase to=$&tend
  meas tran low min dout from=$&tbase to=$&tend
  meas tran outp_late find v(outp0) at=$&tdecide
  meas tran outn_late find v(outn0) at=$&tdecide
  if base < -8 | thbase < -8 | high < -8 | low > 8 | outp_late < 0 | outn_late < 0
    echo "kickback: a measurement at edge $&edge failed"
    let fail = 1
  end
  let kick = max(kick, max(high - base, base - low))
  let margin = max(margin, base - thbase)
  if edge = 1
    let margin = base - thbase
  end

  * Input below threshold, so outp must fall and outn stay high.
  if outp_late > vlow | outn_late < vhigh
    let decided = 0
  end
  let edge = edge + 1
end

* FIGURES
let kick_mv = 1000 * kick
let margin_mv = 1000 * margin
if margin_mv > -4 | margin_mv < -8
  echo "kickback: input margin $&margin_mv mV is not about -6 mV"
  let fail = 1
end
if fail > 0
  echo "kickback: a measurement failed, no figures printed"
  quit 1
end
echo "kick_mv = $&kick_mv"
echo "decision_ok = $&decided"
echo "margin_mv = $&margin_mv"
echo "input_gain = $input_gain"

.endc
.end
