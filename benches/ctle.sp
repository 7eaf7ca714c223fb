CTLE block testbench with pads, termination and both summers as load

.param cm_in=1.3

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vcal cal 0 0
vb1 boost1 0 {vdd}
vb0 boost0 0 {vdd}
vl1 lfeq1 0 0
vl0 lfeq0 0 0

* BIAS
iiref 0 iref 50u
xbias iref ib_ctle ib_sume ib_sumo ib_tape0 ib_tape1 ib_tape2 ib_tapo0 ib_tapo1 ib_tapo2
+ ib_thre0 ib_thre1 ib_thre2 ib_thre3 ib_thro0 ib_thro1 ib_thro2 ib_thro3 vdd 0 bias

* UNUSED BIAS OUTPUTS
* Each ends in a copy of the mirror input that takes it in the lane.
xlthre0 ib_thre0 ib_thre0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthre1 ib_thre1 ib_thre1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthre2 ib_thre2 ib_thre2 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthre3 ib_thre3 ib_thre3 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthro0 ib_thro0 ib_thro0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthro1 ib_thro1 ib_thro1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthro2 ib_thro2 ib_thro2 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthro3 ib_thro3 ib_thro3 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TRANSMITTER
* Plain sources behind 50 ohm a side. vdifp and vdifn each carry half of the open-circuit
* differential, so one alter of both sets the ac drive, the DC-transfer ramp or the data pattern.
vcm cm 0 {cm_in}
vdifp txp cm dc 0 ac 0.5 pulse(0 0 0 100p 100p 1.5n 3.2n)
vdifn cm txn dc 0 ac 0.5 pulse(0 0 0 100p 100p 1.5n 3.2n)
rtxp txp rxp 50
rtxn txn rxn 50

* RECEIVER FRONT END
xpadp rxp vdd 0 rx_pad
xpadn rxn vdd 0 rx_pad
xterm rxp rxn vdd 0 0 vdd 0 rx_term $ reset code 4
xctle rxp rxn outp outn cal boost1 boost0 lfeq1 lfeq0 ib_ctle vddc 0 ctle

* LOAD
cw_ctle_p outp 0 30f $ wire estimate, route to both summers
cw_ctle_n outn 0 30f $ wire estimate, route to both summers
* Summers at tap code 0, so no current reaches the tap outputs, which are tied to vdd. The 50 fF on each
* output stands for the slicer banks' inputs and tap switch drains, as extracted. The banks are not in
* this bench, so the estimates stay.
xsume outp outn sump_e sumn_e 0 0 0 0 0 vdd vdd vdd ib_sume ib_tape0 ib_tape1 ib_tape2 vdd 0 summer_tap
xsumo outp outn sump_o sumn_o 0 0 0 0 0 vdd vdd vdd ib_sumo ib_tapo0 ib_tapo1 ib_tapo2 vdd 0 summer_tap
csump_e sump_e 0 50f
csumn_e sumn_e 0 50f
csump_o sump_o 0 50f
csumn_o sumn_o 0 50f

.control
set num_threads=1
option reltol=1e-4
save all @m.xctle.xmtp.msky130_fd_pr__nfet_01v8[vdsat] @m.xctle.xmtn.msky130_fd_pr__nfet_01v8[vdsat]

* NORMAL MODE
op
set vsupply = $&v(vddc)
let out_cm = (v(outp) + v(outn))/2
let supply = -i(vddc)*1000
echo "out_cm_v = $&out_cm"
echo "supply_ma = $&supply"

* LFEQ SWITCHES
* Both bypass switches are on at lfeq 0. Their on resistance is 1/gds at the operating point, worst
* over the input common mode range of the DC transfer.
set switch_ohm = -1
foreach cmv 1.25 1.40
  alter vcm dc = $cmv
  op
  let g1 = 0
  let g2 = 0
  let g1 = @m.xctle.xs1.msky130_fd_pr__nfet_01v8_lvt[gds]
  let g2 = @m.xctle.xs2.msky130_fd_pr__nfet_01v8_lvt[gds]
  if (g1 le 0) or (g2 le 0)
    echo "error: lfeq switch conductance missing at input common mode $cmv"
    quit 1
  end
  let ohm = 1/((g1 + g2)/2 - abs(g1 - g2)/2)
  if ohm > $switch_ohm
    set switch_ohm = $&ohm
  end
end
alter vcm dc = 1.3
echo "lfeq_switch_ohm = $switch_ohm"

* BOOST 0
* Gain runs from the matched line voltage (half of the open-circuit source) to the CTLE outputs,
* so the pads and the termination are part of it.
alter vb1 dc = 0
alter vb0 dc = 0
ac dec 20 1e5 1e10
let gain = vdb(outp,outn) - db(0.5)
let g_dc = -1e30
let g_ny = -1e30
meas ac g_dc find gain at=1e5
meas ac g_ny find gain at=625e6
let failed = (g_dc eq -1e30) + (g_ny eq -1e30)
if failed > 0
  echo "error: ac measure failed at boost 0"
  quit 1
end
let peaking = g_ny - g_dc
echo "peaking_b0_db = $&peaking"

* BOOST 1
alter vb1 dc = 0
alter vb0 dc = $vsupply
ac dec 20 1e5 1e10
let gain = vdb(outp,outn) - db(0.5)
let g_dc = -1e30
let g_ny = -1e30
meas ac g_dc find gain at=1e5
meas ac g_ny find gain at=625e6
let failed = (g_dc eq -1e30) + (g_ny eq -1e30)
if failed > 0
  echo "error: ac measure failed at boost 1"
  quit 1
end
let peaking = g_ny - g_dc
echo "peaking_b1_db = $&peaking"

* BOOST 2
alter vb1 dc = $vsupply
alter vb0 dc = 0
ac dec 20 1e5 1e10
let gain = vdb(outp,outn) - db(0.5)
let g_dc = -1e30
let g_ny = -1e30
meas ac g_dc find gain at=1e5
meas ac g_ny find gain at=625e6
let failed = (g_dc eq -1e30) + (g_ny eq -1e30)
if failed > 0
  echo "error: ac measure failed at boost 2"
  quit 1
end
let peaking = g_ny - g_dc
echo "peaking_b2_db = $&peaking"

* BOOST 3
alter vb1 dc = $vsupply
alter vb0 dc = $vsupply
ac dec 20 1e5 1e10
let gain = vdb(outp,outn) - db(0.5)
let g_dc = -1e30
let g_ny = -1e30
meas ac g_dc find gain at=1e5
meas ac g_ny find gain at=625e6
let failed = (g_dc eq -1e30) + (g_ny eq -1e30)
if failed > 0
  echo "error: ac measure failed at boost 3"
  quit 1
end
let peaking = g_ny - g_dc
echo "peaking_b3_db = $&peaking"
echo "peaking_db = $&peaking"
let own = vdb(outp,outn) - vdb(rxp,rxn)
let g_own = -1e30
meas ac g_own find own at=1e5
if g_own eq -1e30
  echo "error: dc gain measure failed"
  quit 1
end
echo "dc_gain_db = $&g_own"

* LOW-FREQUENCY EQUALIZER
* The shelf of lfeq k is the rise of the gain from 50 to 300 MHz at k less the same rise at lfeq 0,
* at boost 0 and again at boost 3. The loop ends at boost 3 with lfeq set back to 0 for what follows.
foreach boost 0 3
  let level = $vsupply*floor($boost/2)
  alter vb1 dc = $&level
  let level = $vsupply*($boost - 2*floor($boost/2))
  alter vb0 dc = $&level
  foreach k 0 1 2 3
    let level = $vsupply*floor($k/2)
    alter vl1 dc = $&level
    let level = $vsupply*($k - 2*floor($k/2))
    alter vl0 dc = $&level
    ac dec 20 1e5 1e10
    let gain = vdb(outp,outn) - db(0.5)
    let own = vdb(outp,outn) - vdb(rxp,rxn)
    let g_low = -1e30
    let g_high = -1e30
    let g_own = -1e30
    meas ac g_low find gain at=50e6
    meas ac g_high find gain at=300e6
    meas ac g_own find own at=1e5
    let failed = (g_low eq -1e30) + (g_high eq -1e30) + (g_own eq -1e30)
    if failed > 0
      echo "error: ac measure failed at boost $boost, lfeq $k"
      quit 1
    end
    let rise = g_high - g_low
    if $k eq 0
      set rise0 = $&rise
      if $boost eq 0
        echo "lfeq0_dc_gain_db = $&g_own"
      end
    else
      let shelf = rise - $rise0
      if $boost eq 0
        echo "lfeq{$k}_shelf_db = $&shelf"
        echo "lfeq{$k}_dc_gain_db = $&g_own"
      else
        echo "lfeq{$k}_shelf_b3_db = $&shelf"
      end
    end
  end
end
alter vl1 dc = 0
alter vl0 dc = 0

* DC TRANSFER
* The common mode and the differential come from separate sources, so a 2 us ramp of the open-circuit
* differential from -1.4 to +1.4 V takes the place of a DC sweep. Tail headroom is Vds minus the
* model's vdsat of both tail devices, worst over the points of each ramp with at most 0.5 V
* differential at the CTLE input.
alter @vdifp[pulse] = [ -0.7 0.7 0 2e-6 1e-8 1e-6 1e-5 ]
alter @vdifn[pulse] = [ -0.7 0.7 0 2e-6 1e-8 1e-6 1e-5 ]
set headroom = 1e30
set compression = -1e30
foreach cmv 1.25 1.40
  alter vcm dc = $cmv
  tran 2n 2u 0 2n
  if vecmax(time) < 1.99e-6
    echo "error: DC-transfer ramp did not finish at input common mode $cmv"
    quit 1
  end
  let vin = v(rxp) - v(rxn)
  let vout = v(outp) - v(outn)
  if vecmax(abs(vin)) < 0.5
    echo "error: DC sweep does not reach 0.5 V at the CTLE input"
    quit 1
  end
  let inside = abs(vin) le 0.5
  let hp = v(xctle.sp) - @m.xctle.xmtp.msky130_fd_pr__nfet_01v8[vdsat]
  let hn = v(xctle.sn) - @m.xctle.xmtn.msky130_fd_pr__nfet_01v8[vdsat]
  let margin = (hp + hn)/2 - abs(hp - hn)/2
  let worst = vecmin(margin*inside + 10*(1 - inside))*1000
  let vo_hi = -1e30
  let vo_lo = -1e30
  let vs_hi = -1e30
  let vs_lo = -1e30
  meas tran vo_hi find vout when vin=0.47
  meas tran vo_lo find vout when vin=-0.47
  meas tran vs_hi find vout when vin=0.01
  meas tran vs_lo find vout when vin=-0.01
  let failed = (vo_hi eq -1e30) + (vo_lo eq -1e30) + (vs_hi eq -1e30) + (vs_lo eq -1e30)
  if failed > 0
    echo "error: DC transfer measure failed at input common mode $cmv"
    quit 1
  end
  let comp = 20*log10((vs_hi - vs_lo)/0.02*0.94/(vo_hi - vo_lo))
  echo "input common mode $cmv: headroom $&worst mV, compression $&comp dB"
  if worst < $headroom
    set headroom = $&worst
  end
  if comp > $compression
    set compression = $&comp
  end
end
echo "tail_headroom_mv = $headroom"
echo "compression_db = $compression"

* CALIBRATION MODE
alter vcm dc = 1.3
op
let cm_normal = (v(outp) + v(outn))/2
set cm_normal = $&cm_normal
alter vcal dc = $vsupply
op
let cm_shift = abs((v(outp) + v(outn))/2 - $cm_normal)*1000
echo "cal_cm_shift_mv = $&cm_shift"

* Outer symbols, two UI each, edges at multiples of 1.6 ns. The settled residual is taken from 300 ps
* after each edge to the next one, and the edge feedthrough peak is printed beside it.
alter @vdifp[pulse] = [ -0.5 0.5 0 1e-10 1e-10 1.5e-9 3.2e-9 ]
alter @vdifn[pulse] = [ -0.5 0.5 0 1e-10 1e-10 1.5e-9 3.2e-9 ]
tran 2e-12 12.8e-9
let resid = abs(v(outp) - v(outn))*1000
let phase = time - 1.6e-9*floor(time/1.6e-9)
let settled = (phase ge 0.3e-9)*(time ge 3.2e-9)
let cal_res = vecmax(resid*settled)
let cal_peak = vecmax(resid*(time ge 3.2e-9))
if vecmax(time) < 12.7e-9
  echo "error: calibration transient did not finish"
  quit 1
end
echo "cal_residual_mv = $&cal_res"
echo "cal_peak_mv = $&cal_peak"
.endc
.end
