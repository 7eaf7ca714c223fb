Latrel summer and first-tap testbench

.param tslot=4n

* SUPPLIES
* The front end (bias, CTLE and the odd summer) has its own supply, so supply_ma is this summer and its taps.
vdd vdd 0 {vdd}
vss vss 0 0
vddl vddl 0 {vdd}
vddf vddf 0 {vdd}

* BIAS
iiref 0 iref 50u
xbias iref ib_ctle ib_sum ib_sumo ib_dac0 ib_dac1 ib_dac2 ib_tapo0 ib_tapo1 ib_tapo2
+ ib_thre0 ib_thre1 ib_thre2 ib_thre3 ib_thro0 ib_thro1 ib_thro2 ib_thro3 vddf vss bias

* UNUSED BIAS OUTPUTS
* Each ends in a copy of the mirror input that takes it in the lane.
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
vinp inp_src 0 dc 1.3 ac 0.5
vinn inn_src 0 dc 1.3 ac 0.5 180
rinp inp_src rxp 50
rinn inn_src rxn 50
xctle rxp rxn inp inn vss vss vss vss vss ib_ctle vddf vss ctle
cw_ctle_p inp vss 30f $ wire estimate, route to both summers
cw_ctle_n inn vss 30f $ wire estimate, route to both summers
* The odd summer's taps are at code 0, so no current reaches its tap outputs, which are tied to vddf.
xsumo inp inn sumo_p sumo_n vss vss vss vss vss vddf vddf vddf ib_sumo ib_tapo0 ib_tapo1 ib_tapo2 vddf vss summer_tap

* TAP CODE
* The five bit sources count up one code per slot, so slot n holds code n.
vb0 b0_src 0 pulse(0 {vdd} {tslot} 100p 100p {tslot-100p} {2*tslot})
vb1 b1_src 0 pulse(0 {vdd} {2*tslot} 100p 100p {2*tslot-100p} {4*tslot})
vb2 b2_src 0 pulse(0 {vdd} {4*tslot} 100p 100p {4*tslot-100p} {8*tslot})
vb3 b3_src 0 pulse(0 {vdd} {8*tslot} 100p 100p {8*tslot-100p} {16*tslot})
vb4 b4_src 0 pulse(0 {vdd} {16*tslot} 100p 100p {16*tslot-100p} {32*tslot})
rb0 b0_src b0 50
rb1 b1_src b1 50
rb2 b2_src b2 50
rb3 b3_src b3 50
rb4 b4_src b4 50

* LATCH DRIVE
* In every slot rn is low up to 0.1 ns and from 3.0 ns, and sn is low from 1.2 to 1.9 ns as a
* StrongARM output would be for the rest of its clock phase, so the latches set at 1.2 ns and reset
* at 3.0 ns.
vsn sn_src 0 pulse({vdd} 0 1.2n 100p 100p 600p {tslot})
vrn rn_src 0 pulse(0 {vdd} 0 100p 100p 2.9n {tslot})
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

* DUT
* The other half's tap switches steer is0 to is2 as its latches decide.
xsum inp inn outp outn b4 b3 b2 b1 b0 is0 is1 is2 ib_sum ib_dac0 ib_dac1 ib_dac2 vdd vss summer_tap
xsw0 q0 qb0 outp outn is0 vss tap_switch
xsw1 q1 qb1 outp outn is1 vss tap_switch
xsw2 q2 qb2 outp outn is2 vss tap_switch

* SLICER LOAD
* The slicers of this half are in precharge while the other half updates the taps.
vclk clk_src 0 0
rclk clk_src clk 50
vth th_src 0 1.3
rth th_src th 50
xsa0 outp outn th th clk sa0p sa0n vddl vss strongarm
xsa1 outp outn th th clk sa1p sa1n vddl vss strongarm
xsa2 outp outn th th clk sa2p sa2n vddl vss strongarm
xsa3 outp outn th th clk sa3p sa3n vddl vss strongarm

.options klu
.control
set num_threads=1
let fail = 0

* SUPPLY AND GAIN
op
let supply = -1000 * i(vdd)
set supply_ma = "$&supply"
let vsupply = v(vdd)
set vsupply = "$&vsupply"
ac lin 1 1 1
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
set gain_code0_db = "$&gain"
ac lin 1 625e6 625e6
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
set gain_625_db = "$&gain"

* CODE 31
* The settling edges are simulated in one slot at code 31 from its operating point, at a largest
* step of 10 ps. The code sweep below takes 20 ps, which moves the levels by less than 0.2 mV but the
* settling time at the fast corners by tens of ps.
alter @vb0[pulse] = [ $vsupply $vsupply 0 1e-10 1e-10 1e-9 2e-9 ]
alter @vb1[pulse] = [ $vsupply $vsupply 0 1e-10 1e-10 1e-9 2e-9 ]
alter @vb2[pulse] = [ $vsupply $vsupply 0 1e-10 1e-10 1e-9 2e-9 ]
alter @vb3[pulse] = [ $vsupply $vsupply 0 1e-10 1e-10 1e-9 2e-9 ]
alter @vb4[pulse] = [ $vsupply $vsupply 0 1e-10 1e-10 1e-9 2e-9 ]

* GAIN AT CODE 31
* The tap current moves from the compensation switches to the other half's switches, whose output
* resistance loads the summer differently, so the gain is judged at the farther of the two from 0 dB.
ac lin 1 1 1
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
set gain_code31_db = "$&gain"
let gain0 = $gain_code0_db
let gain31 = $gain_code31_db
let worse = gain0
if abs(gain31) > abs(gain0)
  let worse = gain31
end
set gain_dc_db = "$&worse"

tran 2p 4n 0 10p
let dout = v(outp) - v(outn)
let vh = v(vdd)[0] / 2

* LATCH EDGES AND LEVELS AT CODE 31
* The set edge is judged against the low level before it and the reset edge against the set level.
* The settled level of the set edge is taken late in the phase, after sn has returned high.
let t0 = 0
let before = -1e3
let tb1 = t0 + 0.6n
let tb2 = t0 + 1.1n
meas tran before avg dout from=$&tb1 to=$&tb2
if before < -1e2
  echo "summer: no level before the set edge at code 31"
  let fail = 1
end
set level0 = "$&before"
let edge = 0
while edge < 2
  if edge = 0
    let tfrom = t0 + 1.1n
    let tto = t0 + 2.95n
  else
    let tfrom = t0 + 2.95n
    let tto = t0 + 3.95n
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
    echo "summer: a latch edge at code 31 was not found"
    let fail = 1
  end
  let after = -1e3
  let ta1 = tto - 0.45n
  meas tran after avg dout from=$&ta1 to=$&tto
  if after < -1e2
    echo "summer: no settled level after a latch edge at code 31"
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

linearize v(outp) v(outn)
let dout = v(outp) - v(outn)
let npoints = length(time)
let step = time[1] - time[0]

* SETTLING AT CODE 31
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
    echo "summer: the output step at code 31 was not found"
    let fail = 1
    let tsettled = tlate
  else
    if last >= isample
      echo "summer: the output is outside its 10 % band 450 ps after the latch edge"
      let tsettled = tsample
    else
      let tsettled = time[last] + step * (error[last] - band) / (error[last] - error[last + 1])
    end
  end
  let settle = max(settle, tsettled - tlate)
  let edge = edge + 1
end

if fail > 0
  echo "summer: a measurement failed, no figures printed"
  quit 1
end
set settle_text = "$&settle"

* CODE SWEEP
* Reset restores the counting bit sources.
reset
tran 2p 128n 0 20p

* LEVELS AT EVERY CODE
linearize v(outp) v(outn)
let dout = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
let tslot = 4n
let npoints = length(time)
let step = time[1] - time[0]
if npoints < floor(32 * tslot / step)
  echo "summer: the transient ended early"
  let fail = 1
end
let tap = vector(32)
let cm_low = vector(32)
let cm_high = vector(32)
let code = 0
while code < 32
  let t0 = code * tslot
  let ih1 = floor((t0 + 2.45n) / step)
  let ih2 = floor((t0 + 2.95n) / step)
  let il1 = floor((t0 + 3.5n) / step)
  let il2 = floor((t0 + 3.95n) / step)
  let dhigh = mean(dout[ih1,ih2])
  let dlow = mean(dout[il1,il2])
  let tap[code] = 1000 * (dlow - dhigh) / 2
  let cm_high[code] = mean(cm[ih1,ih2])
  let cm_low[code] = mean(cm[il1,il2])
  let code = code + 1
end

* FIGURES
let steps = tap[1,31] - tap[0,30]
let tap_outer_mv = tap[31]
let tap_code0_mv = abs(tap[0])
let tap_min_step_mv = vecmin(steps)
let cm_min_v = min(vecmin(cm_low), vecmin(cm_high))
let cm_max_v = max(vecmax(cm_low), vecmax(cm_high))
let cm_shift_mv = 1000 * (cm_max_v - cm_min_v)
let settle_ps = 1e12 * $settle_text
if fail > 0
  echo "summer: a measurement failed, no figures printed"
  quit 1
end
let code = 0
while code < 32
  let value = tap[code]
  echo "tap_mv_$&code = $&value"
  let code = code + 1
end
echo "tap_outer_mv = $&tap_outer_mv"
echo "tap_code0_mv = $&tap_code0_mv"
echo "tap_min_step_mv = $&tap_min_step_mv"
echo "cm_min_v = $&cm_min_v"
echo "cm_max_v = $&cm_max_v"
echo "cm_shift_mv = $&cm_shift_mv"
echo "gain_dc_db = $gain_dc_db"
echo "gain_code0_db = $gain_code0_db"
echo "gain_code31_db = $gain_code31_db"
echo "gain_625_db = $gain_625_db"
echo "supply_ma = $supply_ma"
echo "settle_ps = $&settle_ps"

.endc
.end
