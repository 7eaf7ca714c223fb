Latrel first-tap loop timing testbench

.param rpoly_tt=399.58

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* BIAS REFERENCE
* The bias block makes every ib track res_high_po, so each reference current is taken from a
* load-size kit resistor held at 1 V and copied into ib.
vref rref 0 1
xrref rref rsense 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
vsense rsense 0 0
fthra0 0 ib_thra0 vsense {10u*rpoly_tt}
fthra1 0 ib_thra1 vsense {10u*rpoly_tt}
fthra2 0 ib_thra2 vsense {10u*rpoly_tt}
fthrb0 0 ib_thrb0 vsense {10u*rpoly_tt}
fthrb1 0 ib_thrb1 vsense {10u*rpoly_tt}
fthrb2 0 ib_thrb2 vsense {10u*rpoly_tt}
fsuma 0 ib_suma vsense {20u*rpoly_tt}
fsumb 0 ib_sumb vsense {20u*rpoly_tt}
ftapa0 0 ib_tapa0 vsense {10u*rpoly_tt}
ftapa1 0 ib_tapa1 vsense {10u*rpoly_tt}
ftapa2 0 ib_tapa2 vsense {10u*rpoly_tt}
ftapb0 0 ib_tapb0 vsense {10u*rpoly_tt}
ftapb1 0 ib_tapb1 vsense {10u*rpoly_tt}
ftapb2 0 ib_tapb2 vsense {10u*rpoly_tt}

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

* ERROR SLICERS
* Only their load on the clock and the input matters here.
vthe thes 0 1.35
rthe thes the 50
xerra inpa inna the the clka epa ena vdd vss strongarm
xerrb inpb innb the the clkb epb enb vdd vss strongarm

* SLICER INPUTS
* A source through 50 ohm stands in for the slicing half's summer, at 1.35 V common mode. It changes
* 0.5 ns before each clock edge, during precharge. Copy a makes decisions +20, -20, +8 and -8 mV at
* edges 1 to 4 and copy b the same at edges 5 to 8, so each copy is quiet while the other is measured.
vinpa inpsa 0 pwl(0 1.34 2.1n 1.34 2.2n 1.36 3.7n 1.36 3.8n 1.34 5.3n 1.34 5.4n 1.354 6.9n 1.354 7.0n 1.346)
vinna innsa 0 pwl(0 1.36 2.1n 1.36 2.2n 1.34 3.7n 1.34 3.8n 1.36 5.3n 1.36 5.4n 1.346 6.9n 1.346 7.0n 1.354)
vinpb inpsb 0 pwl(0 1.34 8.5n 1.34 8.6n 1.36 10.1n 1.36 10.2n 1.34 11.7n 1.34 11.8n 1.354 13.3n 1.354 13.4n 1.346)
vinnb innsb 0 pwl(0 1.36 8.5n 1.36 8.6n 1.34 10.1n 1.34 10.2n 1.36 11.7n 1.36 11.8n 1.346 13.3n 1.346 13.4n 1.354)
rinpa inpsa inpa 50
rinna innsa inna 50
rinpb inpsb inpb 50
rinnb innsb innb 50

* COPY A, ALL THREE SLICERS AT ONE THRESHOLD
* Every decision flips all three latches, the step of an outer symbol.
xthra0 0 0 0 0 0 0 0 0 thpa0 thna0 ib_thra0 vdd vss thr_dac
xthra1 0 0 0 0 0 0 0 0 thpa1 thna1 ib_thra1 vdd vss thr_dac
xthra2 0 0 0 0 0 0 0 0 thpa2 thna2 ib_thra2 vdd vss thr_dac
xsaa0 inpa inna thpa0 thna0 clka spa0 sna0 vdd vss strongarm
xsaa1 inpa inna thpa1 thna1 clka spa1 sna1 vdd vss strongarm
xsaa2 inpa inna thpa2 thna2 clka spa2 sna2 vdd vss strongarm
xlatcha0 sna0 spa0 qa0 qba0 toa0 vdd vss sr_latch
xlatcha1 sna1 spa1 qa1 qba1 toa1 vdd vss sr_latch
xlatcha2 sna2 spa2 qa2 qba2 toa2 vdd vss sr_latch
xtapa0 qa0 qba0 sumpa sumna isa0 vss tap_switch
xtapa1 qa1 qba1 sumpa sumna isa1 vss tap_switch
xtapa2 qa2 qba2 sumpa sumna isa2 vss tap_switch
cw_qa0 qa0 vss 10f $ wire estimate
cw_qba0 qba0 vss 10f $ wire estimate
cw_qa1 qa1 vss 10f $ wire estimate
cw_qba1 qba1 vss 10f $ wire estimate
cw_qa2 qa2 vss 10f $ wire estimate
cw_qba2 qba2 vss 10f $ wire estimate
cw_toa0 toa0 vss 10f $ wire estimate
cw_toa1 toa1 vss 10f $ wire estimate
cw_toa2 toa2 vss 10f $ wire estimate

* COPY B, ONE SLICER TOGGLING
* Slicer 0 at code -60 stays at 1 and slicer 2 at code +60 stays at 0, so their tap currents cancel
* and only slicer 1 moves the summer.
xthrb0 vdd vdd 0 0 0 vdd 0 0 thpb0 thnb0 ib_thrb0 vdd vss thr_dac
xthrb1 0 0 0 0 0 0 0 0 thpb1 thnb1 ib_thrb1 vdd vss thr_dac
xthrb2 0 0 vdd vdd vdd vdd 0 0 thpb2 thnb2 ib_thrb2 vdd vss thr_dac
xsab0 inpb innb thpb0 thnb0 clkb spb0 snb0 vdd vss strongarm
xsab1 inpb innb thpb1 thnb1 clkb spb1 snb1 vdd vss strongarm
xsab2 inpb innb thpb2 thnb2 clkb spb2 snb2 vdd vss strongarm
xlatchb0 snb0 spb0 qb0 qbb0 tob0 vdd vss sr_latch
xlatchb1 snb1 spb1 qb1 qbb1 tob1 vdd vss sr_latch
xlatchb2 snb2 spb2 qb2 qbb2 tob2 vdd vss sr_latch
xtapb0 qb0 qbb0 sumpb sumnb isb0 vss tap_switch
xtapb1 qb1 qbb1 sumpb sumnb isb1 vss tap_switch
xtapb2 qb2 qbb2 sumpb sumnb isb2 vss tap_switch
cw_qb0 qb0 vss 10f $ wire estimate
cw_qbb0 qbb0 vss 10f $ wire estimate
cw_qb1 qb1 vss 10f $ wire estimate
cw_qbb1 qbb1 vss 10f $ wire estimate
cw_qb2 qb2 vss 10f $ wire estimate
cw_qbb2 qbb2 vss 10f $ wire estimate
cw_tob0 tob0 vss 10f $ wire estimate
cw_tob1 tob1 vss 10f $ wire estimate
cw_tob2 tob2 vss 10f $ wire estimate

* OTHER HALF SUMMERS
* Tap code 31 on every DAC, the largest current and so the slowest settling.
vhold holds 0 1.3
rsuminpa holds suminpa 50
rsuminna holds suminna 50
rsuminpb holds suminpb 50
rsuminnb holds suminnb 50
xsuma suminpa suminna sumpa sumna ib_suma vdd vss summer
xsumb suminpb suminnb sumpb sumnb ib_sumb vdd vss summer
xdaca0 vdd vdd vdd vdd vdd isa0 icompa0 ib_tapa0 vdd vss tap_dac
xdaca1 vdd vdd vdd vdd vdd isa1 icompa1 ib_tapa1 vdd vss tap_dac
xdaca2 vdd vdd vdd vdd vdd isa2 icompa2 ib_tapa2 vdd vss tap_dac
xdacb0 vdd vdd vdd vdd vdd isb0 icompb0 ib_tapb0 vdd vss tap_dac
xdacb1 vdd vdd vdd vdd vdd isb1 icompb1 ib_tapb1 vdd vss tap_dac
xdacb2 vdd vdd vdd vdd vdd isb2 icompb2 ib_tapb2 vdd vss tap_dac
xcompa0 vdd vdd sumpa sumna icompa0 vss tap_switch
xcompa1 vdd vdd sumpa sumna icompa1 vss tap_switch
xcompa2 vdd vdd sumpa sumna icompa2 vss tap_switch
xcompb0 vdd vdd sumpb sumnb icompb0 vss tap_switch
xcompb1 vdd vdd sumpb sumnb icompb1 vss tap_switch
xcompb2 vdd vdd sumpb sumnb icompb2 vss tap_switch

* OTHER HALF SLICER LOAD
* Three data slicers and the error slicer, held in precharge while this half updates the taps.
vclko clkos 0 0
rclko clkos clko 50
vth ths 0 1.3
rth ths th 50
xloada0 sumpa sumna th th clko lpa0 lna0 vdd vss strongarm
xloada1 sumpa sumna th th clko lpa1 lna1 vdd vss strongarm
xloada2 sumpa sumna th th clko lpa2 lna2 vdd vss strongarm
xloada3 sumpa sumna th th clko lpa3 lna3 vdd vss strongarm
xloadb0 sumpb sumnb th th clko lpb0 lnb0 vdd vss strongarm
xloadb1 sumpb sumnb th th clko lpb1 lnb1 vdd vss strongarm
xloadb2 sumpb sumnb th th clko lpb2 lnb2 vdd vss strongarm
xloadb3 sumpb sumnb th th clko lpb3 lnb3 vdd vss strongarm
cw_sumpa sumpa vss 20f $ wire estimate
cw_sumna sumna vss 20f $ wire estimate
cw_sumpb sumpb vss 20f $ wire estimate
cw_sumnb sumnb vss 20f $ wire estimate

* INITIAL STATE
* The operating point otherwise leaves every latch balanced at mid-rail with its tap switches half
* on, and the tap DACs take nanoseconds to recover from that. The first decisions are all 0 except
* slicer 0 of copy b.
.ic v(qa0)=0 v(qba0)={vdd} v(qa1)=0 v(qba1)={vdd} v(qa2)=0 v(qba2)={vdd}
.ic v(qb0)={vdd} v(qbb0)=0 v(qb1)=0 v(qbb1)={vdd} v(qb2)=0 v(qbb2)={vdd}

* PROBES
edouta douta 0 sumpa sumna 1
edoutb doutb 0 sumpb sumnb 1

.control
set num_threads=1
let fail = 0
tran 2p 15.4n 0 5p
let vh = v(vdd)[0] / 2
let npoints = length(time)
let index = vector(npoints)

* WORST CASES
* Element 0 holds the 20 mV decisions and element 1 the 8 mV ones.
let sa = -1 * unitvec(2)
let q = -1 * unitvec(2)
let qb = -1 * unitvec(2)
let tap_all = -1 * unitvec(2)
let tap_single = -1 * unitvec(2)

* DECISIONS AT CLOCK EDGES 1 TO 8
* Edges 1 and 2 (5 and 6) are the 20 mV decisions of copy a (b), edges 3 and 4 (7 and 8) the 8 mV
* ones. Odd edges decide 1, even edges 0.
let edge = 1
while edge <= 8
  let tedge = 1n + 1.6n * edge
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
  let drive = floor((edge - 1 - 4 * floor((edge - 1) / 4)) / 2)
  let rising = edge - 2 * floor(edge / 2)

  * clock reference at the StrongARM clock pins
  let tclk = -1
  meas tran tclk when v(clk$copy)=$&vh rise=1 from=$&tfrom to=$&tto
  if tclk < 0
    echo "timing: clock edge $&edge not found"
    let fail = 1
  end

  * StrongARM and latch edges of every toggling slicer
  let slicer = first
  while slicer <= last_slicer
    let tsa = -1
    let tq = -1
    let tqb = -1
    if rising = 1
      meas tran tsa when v(sn$copy$&slicer)=$&vh fall=1 from=$&tclk to=$&tto
      meas tran tq when v(q$copy$&slicer)=$&vh rise=1 from=$&tclk to=$&tto
      meas tran tqb when v(qb$copy$&slicer)=$&vh fall=1 from=$&tclk to=$&tto
    else
      meas tran tsa when v(sp$copy$&slicer)=$&vh fall=1 from=$&tclk to=$&tto
      meas tran tq when v(q$copy$&slicer)=$&vh fall=1 from=$&tclk to=$&tto
      meas tran tqb when v(qb$copy$&slicer)=$&vh rise=1 from=$&tclk to=$&tto
    end
    if tsa < 0 | tq < 0 | tqb < 0
      echo "timing: slicer $copy$&slicer missed its decision at edge $&edge"
      let fail = 1
    end
    let sa[drive] = max(sa[drive], tsa - tclk)
    let q[drive] = max(q[drive], tq - tclk)
    let qb[drive] = max(qb[drive], tqb - tclk)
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
  meas tran before avg v(dout$copy) from=$&t1 to=$&t2
  meas tran after avg v(dout$copy) from=$&t3 to=$&t4
  meas tran late avg v(dout$copy) from=$&t5 to=$&t6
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
  let error = abs(v(dout$copy) - after)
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
let sa_8mv_ps = 1e12 * sa[1]
let q_8mv_ps = 1e12 * q[1]
let qb_8mv_ps = 1e12 * qb[1]
let tap_all_8mv_ps = 1e12 * tap_all[1]
let tap_single_8mv_ps = 1e12 * tap_single[1]
let tap_8mv_ps = max(tap_all_8mv_ps, tap_single_8mv_ps)
echo "clock_to_tap_ps = $&tap_ps"
echo "sa_ps = $&sa_ps"
echo "q_ps = $&q_ps"
echo "qb_ps = $&qb_ps"
echo "tap_ps = $&tap_ps"
echo "tap_all_ps = $&tap_all_ps"
echo "tap_single_ps = $&tap_single_ps"
echo "clock_to_tap_8mv_ps = $&tap_8mv_ps"
echo "sa_8mv_ps = $&sa_8mv_ps"
echo "q_8mv_ps = $&q_8mv_ps"
echo "qb_8mv_ps = $&qb_8mv_ps"
echo "tap_8mv_ps = $&tap_8mv_ps"
echo "tap_all_8mv_ps = $&tap_all_8mv_ps"
echo "tap_single_8mv_ps = $&tap_single_8mv_ps"
.endc
.end
