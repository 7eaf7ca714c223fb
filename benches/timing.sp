Latrel first-tap loop timing testbench

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK
* An inverted source with 100 ps ramps through 50 ohm drives a copy of the slicer clock driver's last
* stage in each copy, so the clock pins rise near 1.0 ns + k*1.6 ns with the edge of the real load.
vclk clks 0 pulse({vdd} 0 0.95n 100p 100p 700p 1.6n)
rclka clks clkina 50
rclkb clks clkinb 50
xdrva_p clka clkina vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as in clkbuf
xdrva_n clka clkina vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdrvb_p clkb clkinb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdrvb_n clkb clkinb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
cw_clka clka vss 20f $ wire estimate
cw_clkb clkb vss 20f $ wire estimate

* COPY A BIAS
* The slicing half takes the even outputs and the other half the odd ones.
iirefa 0 irefa 50u
xbiasa irefa ib_ctlea ib_sumsa ib_suma ib_tapsa0 ib_tapsa1 ib_tapsa2 ib_tapa0 ib_tapa1 ib_tapa2
+ ib_thra0 ib_thra1 ib_thra2 ib_thra3 ib_thoa0 ib_thoa1 ib_thoa2 ib_thoa3 vdd vss bias
xltha0 ib_thoa0 ib_thoa0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xltha1 ib_thoa1 ib_thoa1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xltha2 ib_thoa2 ib_thoa2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xltha3 ib_thoa3 ib_thoa3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* COPY A CTLE AND SLICING HALF SUMMER
* Plain sources behind 50 ohm drive the CTLE at boost 0. The control section sets their levels for the
* overdrive wanted at the slicers. The summer's own tap DACs are at code 0, and their switches are held
* as the other half's latches would hold them.
vcma cma 0 1.3
vdifpa txpa cma dc 0 pwl(0 0 2.1n 0 2.2n 0 3.7n 0 3.8n 0 5.3n 0 5.4n 0 6.9n 0 7.0n 0)
vdifna cma txna dc 0 pwl(0 0 2.1n 0 2.2n 0 3.7n 0 3.8n 0 5.3n 0 5.4n 0 6.9n 0 7.0n 0)
rtxpa txpa rxpa 50
rtxna txna rxna 50
xctlea rxpa rxna ctlepa ctlena vss vss vss vss vss ib_ctlea vdd vss ctle
cw_ctlepa ctlepa vss 30f $ wire estimate, route to both summers
cw_ctlena ctlena vss 30f $ wire estimate, route to both summers
xsumsa ctlepa ctlena inpa inna vss vss vss vss vss issa0 issa1 issa2 ib_sumsa ib_tapsa0 ib_tapsa1 ib_tapsa2 vdd vss summer_tap
xtapsa0 vdd vss inpa inna issa0 vss tap_switch
xtapsa1 vdd vss inpa inna issa1 vss tap_switch
xtapsa2 vdd vss inpa inna issa2 vss tap_switch

* COPY A ERROR SLICER
* Near +dLev, so it decides 0 throughout and only its load and kickback matter.
xthra3 vss vss vdd vss vss vdd vdd vss thpa3 thna3 ib_thra3 vdd vss thr_dac
xerra inpa inna thpa3 thna3 clka epa ena vdd vss strongarm
xlatcherra ena epa qea qbea toea vdd vss sr_latch

* COPY B BIAS
iirefb 0 irefb 50u
xbiasb irefb ib_ctleb ib_sumsb ib_sumb ib_tapsb0 ib_tapsb1 ib_tapsb2 ib_tapb0 ib_tapb1 ib_tapb2
+ ib_thrb0 ib_thrb1 ib_thrb2 ib_thrb3 ib_thob0 ib_thob1 ib_thob2 ib_thob3 vdd vss bias
xlthb0 ib_thob0 ib_thob0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthb1 ib_thob1 ib_thob1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthb2 ib_thob2 ib_thob2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthb3 ib_thob3 ib_thob3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* COPY B CTLE AND SLICING HALF SUMMER
vcmb cmb 0 1.3
vdifpb txpb cmb dc 0 pwl(0 0 2.1n 0 2.2n 0 3.7n 0 3.8n 0 5.3n 0 5.4n 0 6.9n 0 7.0n 0)
vdifnb cmb txnb dc 0 pwl(0 0 2.1n 0 2.2n 0 3.7n 0 3.8n 0 5.3n 0 5.4n 0 6.9n 0 7.0n 0)
rtxpb txpb rxpb 50
rtxnb txnb rxnb 50
xctleb rxpb rxnb ctlepb ctlenb vss vss vss vss vss ib_ctleb vdd vss ctle
cw_ctlepb ctlepb vss 30f $ wire estimate, route to both summers
cw_ctlenb ctlenb vss 30f $ wire estimate, route to both summers
xsumsb ctlepb ctlenb inpb innb vss vss vss vss vss issb0 issb1 issb2 ib_sumsb ib_tapsb0 ib_tapsb1 ib_tapsb2 vdd vss summer_tap
xtapsb0 vdd vss inpb innb issb0 vss tap_switch
xtapsb1 vdd vss inpb innb issb1 vss tap_switch
xtapsb2 vdd vss inpb innb issb2 vss tap_switch

* COPY B ERROR SLICER
xthrb3 vss vss vdd vss vss vdd vdd vss thpb3 thnb3 ib_thrb3 vdd vss thr_dac
xerrb inpb innb thpb3 thnb3 clkb epb enb vdd vss strongarm
xlatcherrb enb epb qeb qbeb toeb vdd vss sr_latch

* COPY A, ALL THREE SLICERS AT ONE THRESHOLD
* Every decision flips all three latches, the step of an outer symbol.
xbanka inpa inna clka 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ib_thra0 ib_thra1 ib_thra2
+ toa0 toa1 toa2 sumpa sumna isa0 isa1 isa2 vdd vss slicer_bank
cw_toa0 toa0 vss 10f $ wire estimate
cw_toa1 toa1 vss 10f $ wire estimate
cw_toa2 toa2 vss 10f $ wire estimate

* COPY B, ONE SLICER TOGGLING
* Slicer 0 at code -60 stays at 1 and slicer 2 at code +60 stays at 0, so their tap currents cancel
* and only slicer 1 moves the summer.
xbankb inpb innb clkb vdd vdd 0 0 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd 0 0 ib_thrb0 ib_thrb1 ib_thrb2
+ tob0 tob1 tob2 sumpb sumnb isb0 isb1 isb2 vdd vss slicer_bank
cw_tob0 tob0 vss 10f $ wire estimate
cw_tob1 tob1 vss 10f $ wire estimate
cw_tob2 tob2 vss 10f $ wire estimate

* OTHER HALF SUMMERS
* Tap code 31 on every DAC, the largest current and so the slowest settling. Their inputs see a
* steady source through a copy of the CTLE loads, at the CTLE output common mode that the control
* section measures, so the data of the slicing half does not reach them.
vhold holds 0 1.3
xrholdpa1 holds suminpa vss sky130_fd_pr__res_high_po w=2 l=1.42
xrholdpa2 holds suminpa vss sky130_fd_pr__res_high_po w=2 l=1.42
xrholdna1 holds suminna vss sky130_fd_pr__res_high_po w=2 l=1.42
xrholdna2 holds suminna vss sky130_fd_pr__res_high_po w=2 l=1.42
xrholdpb1 holds suminpb vss sky130_fd_pr__res_high_po w=2 l=1.42
xrholdpb2 holds suminpb vss sky130_fd_pr__res_high_po w=2 l=1.42
xrholdnb1 holds suminnb vss sky130_fd_pr__res_high_po w=2 l=1.42
xrholdnb2 holds suminnb vss sky130_fd_pr__res_high_po w=2 l=1.42
xsuma suminpa suminna sumpa sumna vdd vdd vdd vdd vdd isa0 isa1 isa2 ib_suma ib_tapa0 ib_tapa1 ib_tapa2 vdd vss summer_tap
xsumb suminpb suminnb sumpb sumnb vdd vdd vdd vdd vdd isb0 isb1 isb2 ib_sumb ib_tapb0 ib_tapb1 ib_tapb2 vdd vss summer_tap

* OTHER HALF SLICER LOAD
* Three data slicers and the error slicer, held in precharge while this half updates the taps. The
* copies run at the same time, so each has its own clock and threshold sources.
vclkoa clkosa 0 0
rclkoa clkosa clkoa 50
vtha thsa 0 1.3
rtha thsa tha 50
vclkob clkosb 0 0
rclkob clkosb clkob 50
vthb thsb 0 1.3
rthb thsb thb 50
xloada0 sumpa sumna tha tha clkoa lpa0 lna0 vdd vss strongarm
xloada1 sumpa sumna tha tha clkoa lpa1 lna1 vdd vss strongarm
xloada2 sumpa sumna tha tha clkoa lpa2 lna2 vdd vss strongarm
xloada3 sumpa sumna tha tha clkoa lpa3 lna3 vdd vss strongarm
xloadb0 sumpb sumnb thb thb clkob lpb0 lnb0 vdd vss strongarm
xloadb1 sumpb sumnb thb thb clkob lpb1 lnb1 vdd vss strongarm
xloadb2 sumpb sumnb thb thb clkob lpb2 lnb2 vdd vss strongarm
xloadb3 sumpb sumnb thb thb clkob lpb3 lnb3 vdd vss strongarm

* INITIAL STATE
* The operating point otherwise leaves every latch balanced at mid-rail with its tap switches half
* on, and the tap DACs take nanoseconds to recover from that. The first decisions are all 0 except
* slicer 0 of copy b.
.ic v(xbanka.q0)=0 v(xbanka.qb0)={vdd} v(xbanka.q1)=0 v(xbanka.qb1)={vdd} v(xbanka.q2)=0 v(xbanka.qb2)={vdd}
.ic v(qea)=0 v(qbea)={vdd}
.ic v(xbankb.q0)={vdd} v(xbankb.qb0)=0 v(xbankb.q1)=0 v(xbankb.qb1)={vdd} v(xbankb.q2)=0 v(xbankb.qb2)={vdd}
.ic v(qeb)=0 v(qbeb)={vdd}

.control
set num_threads=1
let fail = 0

* INPUT LEVELS
* Two operating points give the gain from the CTLE input of copy a to the overdrive of its slicer 1,
* the summer output less the threshold. Both copies have the same circuit, so each gets the same
* levels: -20 mV before its first edge, then +20, -20, +8 and -8 mV, changed 0.5 ns before an edge
* while the slicers are in precharge.
let x1 = -0.04
let x2 = 0.04
let half = x1 / 2
alter vdifpa dc = $&half
alter vdifna dc = $&half
op
let y1 = v(inpa) - v(inna) - v(xbanka.thp1) + v(xbanka.thn1)
let cm = (v(ctlepa) + v(ctlena)) / 2
set first = "$&y1"
set ctle_cm = "$&cm"
let half = x2 / 2
alter vdifpa dc = $&half
alter vdifna dc = $&half
op
let y2 = v(inpa) - v(inna) - v(xbanka.thp1) + v(xbanka.thn1)
let y1 = $first
let x1 = -0.04
let x2 = 0.04
let gain = (y2 - y1) / (x2 - x1)
if gain < 0.2
  echo "timing: gain $&gain from the CTLE input to the slicer is too low to set the overdrive"
  let fail = 1
  let gain = 1
end
let m20 = (x1 + (-0.02 - y1) / gain) / 2
let p20 = (x1 + (0.02 - y1) / gain) / 2
let m8 = (x1 + (-0.008 - y1) / gain) / 2
let p8 = (x1 + (0.008 - y1) / gain) / 2
alter vdifpa dc = 0
alter vdifna dc = 0
alter @vdifpa[pwl] = [ 0 $&m20 2.1e-9 $&m20 2.2e-9 $&p20 3.7e-9 $&p20 3.8e-9 $&m20 5.3e-9 $&m20 5.4e-9 $&p8 6.9e-9 $&p8 7.0e-9 $&m8 ]
alter @vdifna[pwl] = [ 0 $&m20 2.1e-9 $&m20 2.2e-9 $&p20 3.7e-9 $&p20 3.8e-9 $&m20 5.3e-9 $&m20 5.4e-9 $&p8 6.9e-9 $&p8 7.0e-9 $&m8 ]
alter @vdifpb[pwl] = [ 0 $&m20 2.1e-9 $&m20 2.2e-9 $&p20 3.7e-9 $&p20 3.8e-9 $&m20 5.3e-9 $&m20 5.4e-9 $&p8 6.9e-9 $&p8 7.0e-9 $&m8 ]
alter @vdifnb[pwl] = [ 0 $&m20 2.1e-9 $&m20 2.2e-9 $&p20 3.7e-9 $&p20 3.8e-9 $&m20 5.3e-9 $&m20 5.4e-9 $&p8 6.9e-9 $&p8 7.0e-9 $&m8 ]
alter vhold dc = $ctle_cm
echo "ctle_cm_v = $ctle_cm"
echo "input_gain = $&gain"

tran 2p 9.0n 0 7p
let douta = v(sumpa) - v(sumna)
let doutb = v(sumpb) - v(sumnb)
let vh = v(vdd)[0] / 2
let npoints = length(time)
let index = vector(npoints)

* WORST CASES
* Element 0 holds the 20 mV decisions and element 1 the 8 mV ones.
let sa = -1 * unitvec(2)
let q = -1 * unitvec(2)
let qb = -1 * unitvec(2)
let later = -1 * unitvec(2)
let latch = -1 * unitvec(2)
let settle = -1 * unitvec(2)
let tap_all = -1 * unitvec(2)
let tap_single = -1 * unitvec(2)

* DECISIONS AT CLOCK EDGES 1 TO 8
* Edges 1 and 2 (5 and 6) are the 20 mV decisions of copy a (b), edges 3 and 4 (7 and 8) the 8 mV
* ones. Odd edges decide 1, even edges 0. The copies meet only at ideal sources and run at the same
* time, so edges 5 to 8 are the clock edges of edges 1 to 4.
let edge = 1
while edge <= 8
  let order = edge - 4 * floor((edge - 1) / 4)
  let tedge = 1n + 1.6n * order
  let tfrom = tedge - 0.3n
  let tto = tedge + 1.5n
  if edge <= 4
    set copy = a
    let first = 0
    let last_slicer = 2
  else
    set copy = b
    let first = 1
    let last_slicer = 1
  end
  let drive = floor((order - 1) / 2)
  let rising = edge - 2 * floor(edge / 2)

  * clock reference at the StrongARM clock pins
  let tclk = -1
  meas tran tclk when v(clk$copy)=$&vh rise=1 from=$&tfrom to=$&tto
  if tclk < 0
    echo "timing: clock edge $&edge not found"
    let fail = 1
  end

  * StrongARM and latch edges of every toggling slicer
  * A wrong or missed decision leaves an edge unfound, which fails the run.
  let tlatest = tclk
  let slicer = first
  while slicer <= last_slicer
    let tsa = -1
    let tq = -1
    let tqb = -1
    if rising = 1
      meas tran tsa when v(xbank{$copy}.outn$&slicer)=$&vh fall=1 from=$&tclk to=$&tto
      meas tran tq when v(xbank{$copy}.q$&slicer)=$&vh rise=1 from=$&tclk to=$&tto
      meas tran tqb when v(xbank{$copy}.qb$&slicer)=$&vh fall=1 from=$&tclk to=$&tto
    else
      meas tran tsa when v(xbank{$copy}.outp$&slicer)=$&vh fall=1 from=$&tclk to=$&tto
      meas tran tq when v(xbank{$copy}.q$&slicer)=$&vh fall=1 from=$&tclk to=$&tto
      meas tran tqb when v(xbank{$copy}.qb$&slicer)=$&vh rise=1 from=$&tclk to=$&tto
    end
    if tsa < 0 | tq < 0 | tqb < 0
      echo "timing: slicer $copy$&slicer missed its decision at edge $&edge"
      let fail = 1
    end
    let tlate = max(tq, tqb)
    let sa[drive] = max(sa[drive], tsa - tclk)
    let q[drive] = max(q[drive], tq - tclk)
    let qb[drive] = max(qb[drive], tqb - tclk)
    let later[drive] = max(later[drive], tlate - tclk)
    let latch[drive] = max(latch[drive], tlate - tsa)
    let tlatest = max(tlatest, tlate)
    let slicer = slicer + 1
  end

  * OTHER SUMMER SETTLING
  * The output is settled at the first time after which the differential output stays within 10 %
  * of its step until 1.5 ns after the clock edge, 100 ps before the next one. The final value is
  * its mean over 1.45 to 1.55 ns and the starting value its mean over the 100 ps before the edge.
  * A final value that still drifts by more than 2 % of the step from the mean over 1.25 to 1.35 ns
  * fails, because a slow tail would otherwise pass as settled.
  let t1 = tclk - 0.15n
  let t2 = tclk - 0.05n
  let t3 = tclk + 1.45n
  let t4 = tclk + 1.55n
  let t5 = tclk + 1.25n
  let t6 = tclk + 1.35n
  let tend = tclk + 1.5n
  let before = -1e3
  let after = -1e3
  let late = -1e3
  meas tran before avg dout$copy from=$&t1 to=$&t2
  meas tran after avg dout$copy from=$&t3 to=$&t4
  meas tran late avg dout$copy from=$&t5 to=$&t6
  if before < -1e2 | after < -1e2 | late < -1e2
    echo "timing: no summer level around edge $&edge"
    let fail = 1
  end
  let step = after - before
  let down = 1 - 2 * rising
  if step * down < 0.02
    echo "timing: the summer did not step the right way at edge $&edge"
    let fail = 1
  end
  if abs(after - late) > 0.02 * abs(step)
    echo "timing: the summer still drifts at the end of edge $&edge"
    let fail = 1
  end
  let band = 0.1 * abs(step)
  let error = abs(dout$copy - after)
  let outside = (error gt band) * (time ge tclk) * (time le tend)
  let last = vecmax(outside * index)
  let iend = vecmax((time le tend) * index)
  if last < 1 | last >= iend
    echo "timing: the summer did not settle inside its window at edge $&edge"
    let fail = 1
    let tsettled = tend
  else
    let tsettled = time[last] + (time[last + 1] - time[last]) * (error[last] - band) / (error[last] - error[last + 1])
  end
  if edge <= 4
    let tap_all[drive] = max(tap_all[drive], tsettled - tclk)
  else
    let tap_single[drive] = max(tap_single[drive], tsettled - tclk)
  end
  let settle[drive] = max(settle[drive], tsettled - tlatest)
  let edge = edge + 1
end

* FIGURES
if fail > 0
  echo "timing: a measurement failed, no figures printed"
  quit 1
end
let sa_ps = 1e12 * sa[0]
let q_ps = 1e12 * q[0]
let qb_ps = 1e12 * qb[0]
let tap_all_ps = 1e12 * tap_all[0]
let tap_single_ps = 1e12 * tap_single[0]
let tap_ps = max(tap_all_ps, tap_single_ps)
let clock_to_latch_ps = 1e12 * later[0]
let latch_ps = 1e12 * latch[0]
let settle_ps = 1e12 * settle[0]
echo "clock_to_tap_ps = $&tap_ps"
echo "sa_ps = $&sa_ps"
echo "q_ps = $&q_ps"
echo "qb_ps = $&qb_ps"
echo "tap_ps = $&tap_ps"
echo "tap_all_ps = $&tap_all_ps"
echo "tap_single_ps = $&tap_single_ps"
echo "clock_to_latch_ps = $&clock_to_latch_ps"
echo "latch_ps = $&latch_ps"
echo "settle_ps = $&settle_ps"

* 8 MV DECISIONS
let sa_ps = 1e12 * sa[1]
let q_ps = 1e12 * q[1]
let qb_ps = 1e12 * qb[1]
let tap_all_ps = 1e12 * tap_all[1]
let tap_single_ps = 1e12 * tap_single[1]
let tap_ps = max(tap_all_ps, tap_single_ps)
echo "clock_to_tap_8mv_ps = $&tap_ps"
echo "sa_8mv_ps = $&sa_ps"
echo "q_8mv_ps = $&q_ps"
echo "qb_8mv_ps = $&qb_ps"
echo "tap_8mv_ps = $&tap_ps"
echo "tap_all_8mv_ps = $&tap_all_ps"
echo "tap_single_8mv_ps = $&tap_single_ps"
.endc
.end
