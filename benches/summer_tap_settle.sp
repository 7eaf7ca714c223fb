Latrel drawn summer_tap: first-tap settling at code 31

* CELLS OUTSIDE THIS CONFIGURATION
.include cells/bias.spice
.include cells/ctle.spice
.include cells/summer.spice
.include cells/tap_switch.spice
.include cells/sr_latch.spice
.include cells/strongarm.spice

* SUPPLIES
* The front end, the latches and the slicers have their own supplies, as in the summer testbench.
vdd vdd 0 {vdd}
vss vss 0 0
vddl vddl 0 {vdd}
vddf vddf 0 {vdd}

* BIAS
iiref 0 iref 50u
xbias iref ib_ctle ib_sume ib_sumo ib_tape0 ib_tape1 ib_tape2 ib_tapo0 ib_tapo1 ib_tapo2
+ ib_thre0 ib_thre1 ib_thre2 ib_thre3 ib_thro0 ib_thro1 ib_thro2 ib_thro3 vddf vss bias

* UNUSED BIAS OUTPUTS
* Each ends in a copy of the mirror input that takes it in the lane.
xltapo0 ib_tapo0 ib_tapo0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xltapo1 ib_tapo1 ib_tapo1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xltapo2 ib_tapo2 ib_tapo2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xlthre0 ib_thre0 ib_thre0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthre1 ib_thre1 ib_thre1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthre2 ib_thre2 ib_thre2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthre3 ib_thre3 ib_thre3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthro0 ib_thro0 ib_thro0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthro1 ib_thro1 ib_thro1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthro2 ib_thro2 ib_thro2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthro3 ib_thro3 ib_thro3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* INPUT
* Plain sources behind 50 ohm drive the CTLE at boost 0, which feeds both summers as in the lane.
vinp inp_src 0 dc 1.3
vinn inn_src 0 dc 1.3
rinp inp_src rxp 50
rinn inn_src rxn 50
xctle rxp rxn inp inn vss vss vss vss vss ib_ctle vddf vss ctle
cw_ctle_p inp vss 30f $ wire estimate, route to both summers
cw_ctle_n inn vss 30f $ wire estimate, route to both summers
xsumo inp inn sumo_p sumo_n ib_sumo vddf vss summer

* TAP CODE 31
vcode code 0 {vdd}

* OTHER HALF'S LATCHES AND TAP SWITCHES
* rn is low up to 0.1 ns and from 3.0 ns, and sn is low from 1.2 to 1.9 ns as a StrongARM output
* would be for the rest of its clock phase, so the latches set at 1.2 ns and reset at 3.0 ns.
vsn sn_src 0 pulse({vdd} 0 1.2n 100p 100p 600p 4n)
vrn rn_src 0 pulse(0 {vdd} 0 100p 100p 2.9n 4n)
rsn sn_src sn 50
rrn rn_src rn 50
xlatch0 sn rn q0 qb0 qo0 vddl vss sr_latch
xlatch1 sn rn q1 qb1 qo1 vddl vss sr_latch
xlatch2 sn rn q2 qb2 qo2 vddl vss sr_latch
cw_q0 q0 vss 10f $ wire estimate
cw_qb0 qb0 vss 10f $ wire estimate
cw_q1 q1 vss 10f $ wire estimate
cw_qb1 qb1 vss 10f $ wire estimate
cw_q2 q2 vss 10f $ wire estimate
cw_qb2 qb2 vss 10f $ wire estimate
xsw0 q0 qb0 outp outn is0 vss tap_switch
xsw1 q1 qb1 outp outn is1 vss tap_switch
xsw2 q2 qb2 outp outn is2 vss tap_switch

* DUT
xdut inp inn outp outn code code code code code is0 is1 is2 ib_sume ib_tape0 ib_tape1 ib_tape2 vdd vss summer_tap

* SLICER LOAD
* The four slicers of this half are in precharge while the other half updates the taps.
vclk clk_src 0 0
rclk clk_src clk 50
vth th_src 0 1.3
rth th_src th 50
xsa0 outp outn th th clk sa0p sa0n vddl vss strongarm
xsa1 outp outn th th clk sa1p sa1n vddl vss strongarm
xsa2 outp outn th th clk sa2p sa2n vddl vss strongarm
xsa3 outp outn th th clk sa3p sa3n vddl vss strongarm
cw_outp outp vss 20f $ wire estimate, summer to the slicer banks and the other half's tap switches
cw_outn outn vss 20f $ wire estimate, summer to the slicer banks and the other half's tap switches

.options klu
.control
set num_threads=1
let fail = 0
tran 2p 4n 0 10p
let dout = v(outp) - v(outn)
let vh = v(vdd)[0] / 2

* LATCH EDGES AND LEVELS
* The set edge is judged against the low level before it and the reset edge against the set level.
let before = -1e3
meas tran before avg dout from=0.6n to=1.1n
if before < -1e2
  echo "summer_tap: no level before the set edge"
  let fail = 1
end
set level0 = "$&before"
let edge = 0
while edge < 2
  if edge = 0
    let tfrom = 1.1n
    let tto = 2.95n
  else
    let tfrom = 2.95n
    let tto = 3.95n
  end
  let tq = -1
  let tqb = -1
  if edge = 0
    meas tran tq when v(q0)=$&vh rise=1 from=$&tfrom to=$&tto
    meas tran tqb when v(qb0)=$&vh fall=1 from=$&tfrom to=$&tto
  else
    meas tran tq when v(q0)=$&vh fall=1 from=$&tfrom to=$&tto
    meas tran tqb when v(qb0)=$&vh rise=1 from=$&tfrom to=$&tto
  end
  if tq < 0 | tqb < 0
    echo "summer_tap: a latch edge was not found"
    let fail = 1
  end
  let after = -1e3
  let ta1 = tto - 0.45n
  meas tran after avg dout from=$&ta1 to=$&tto
  if after < -1e2
    echo "summer_tap: no settled level after a latch edge"
    let fail = 1
  end
  let tlate = max(tq, tqb)
  if edge = 0
    set tfrom0 = "$&tfrom"
    set tlate0 = "$&tlate"
    set level1 = "$&after"
  else
    set tfrom1 = "$&tfrom"
    set tlate1 = "$&tlate"
    set level2 = "$&after"
  end
  let edge = edge + 1
end
if fail > 0
  echo "summer_tap: a measurement failed, no figures printed"
  quit 1
end

linearize v(outp) v(outn)
let dout = v(outp) - v(outn)
let npoints = length(time)
let step = time[1] - time[0]

* SETTLING
* Each edge is judged up to 450 ps after the later of q and qb, where the other half samples. The
* settling time is the last exit from the 10 % band before then.
let index = vector(npoints)
let settle = -1
let edge = 0
while edge < 2
  if edge = 0
    let tfrom = $tfrom0
    let tlate = $tlate0
    let before = $level0
    let after = $level1
  else
    let tfrom = $tfrom1
    let tlate = $tlate1
    let before = $level1
    let after = $level2
  end
  let tsample = tlate + 450p
  let band = 0.1 * abs(after - before)
  let error = abs(dout - after)
  let outside = (error gt band) * (time ge tfrom) * (time le tsample)
  let last = vecmax(outside * index)
  let isample = floor(tsample / step)
  if last < 1
    echo "summer_tap: the output step was not found"
    let fail = 1
    let tsettled = tlate
  else
    if last >= isample
      echo "summer_tap: the output is outside its 10 % band 450 ps after the latch edge"
      let tsettled = tsample
    else
      let tsettled = time[last] + step * (error[last] - band) / (error[last] - error[last + 1])
    end
  end
  let settle = max(settle, tsettled - tlate)
  let edge = edge + 1
end
if fail > 0
  echo "summer_tap: a measurement failed, no figures printed"
  quit 1
end

* FIGURES
let settle_ps = 1e12 * settle
let step_mv = 1000 * abs($level1 - $level0)
echo "settle_ps = $&settle_ps"
echo "step_mv = $&step_mv"
.endc
.end
