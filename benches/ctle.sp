CTLE block testbench with pads, termination and both summers as load

.param cm_in=1.3 ib_scale=1

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vcal cal 0 0
vb1 boost1 0 {vdd}
vb0 boost0 0 {vdd}

* BIAS
* The bias block holds I*R of res_high_po nearly constant, so every ib here is a copy of the current
* that 1 V drives through a kit resistor replica (50 uA at tt). ib_scale moves it for tracking checks.
vtrack track 0 1
xrtrack track tracksense 0 sky130_fd_pr__res_high_po w=1 l=60.4
vtracksense tracksense 0 0
fctle 0 ib_ctle vtracksense {ib_scale}
fsume 0 ib_sume vtracksense {0.4*ib_scale}
fsumo 0 ib_sumo vtracksense {0.4*ib_scale}

* TRANSMITTER
* Open-circuit differential voltage is dif for dc and ac, plus pat in the transient
vcm cm 0 {cm_in}
vdif dif 0 dc 0 ac 1
vpat pat dif pulse(0 0 0 100p 100p 1.5n 3.2n)
etxp txp cm pat 0 0.5
etxn txn cm pat 0 -0.5
rtxp txp rxp 50
rtxn txn rxn 50

* RECEIVER FRONT END
xpadp rxp vdd 0 rx_pad
xpadn rxn vdd 0 rx_pad
xterm rxp rxn 0 rx_term
xctle rxp rxn outp outn cal boost1 boost0 ib_ctle vddc 0 ctle

* LOAD
cw_ctle_p outp 0 30f $ wire estimate, route to both summers
cw_ctle_n outn 0 30f $ wire estimate, route to both summers
xsume outp outn sump_e sumn_e ib_sume vdd 0 summer
xsumo outp outn sump_o sumn_o ib_sumo vdd 0 summer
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

* DC TRANSFER
* Tail headroom is Vds minus the model's vdsat of both tail devices, worst over the points of each sweep
* with at most 0.5 V differential at the CTLE input.
set headroom = 1e30
set compression = -1e30
foreach cmv 1.25 1.40
  alter vcm dc = $cmv
  dc vdif -1.4 1.4 0.01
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
  meas dc vo_hi find vout when vin=0.47
  meas dc vo_lo find vout when vin=-0.47
  meas dc vs_hi find vout when vin=0.01
  meas dc vs_lo find vout when vin=-0.01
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
alter @vpat[pulse] = [ -1 1 0 1e-10 1e-10 1.5e-9 3.2e-9 ]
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
