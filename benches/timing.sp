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
* overdrive wanted at the slicers, through the pwl sources up to the fourth edge and the step sources
* after it. The summer's own tap DACs are at code 0, and their switches are held as the other half's
* latches would hold them.
vcma cma 0 1.3
vdifpa txpa0 cma dc 0 pwl(0 0 2.1n 0 2.2n 0 3.7n 0 3.8n 0 5.3n 0 5.4n 0 6.9n 0 7.0n 0)
vdifna cma txna0 dc 0 pwl(0 0 2.1n 0 2.2n 0 3.7n 0 3.8n 0 5.3n 0 5.4n 0 6.9n 0 7.0n 0)
vsteppa txpa txpa0 dc 0
vstepna txna0 txna dc 0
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
vdifpb txpb0 cmb dc 0 pwl(0 0 2.1n 0 2.2n 0 3.7n 0 3.8n 0 5.3n 0 5.4n 0 6.9n 0 7.0n 0)
vdifnb cmb txnb0 dc 0 pwl(0 0 2.1n 0 2.2n 0 3.7n 0 3.8n 0 5.3n 0 5.4n 0 6.9n 0 7.0n 0)
vsteppb txpb txpb0 dc 0
vstepnb txnb0 txnb dc 0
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
* while the slicers are in precharge. These four edges are set from slicer 1's DAC threshold.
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

* TRIP SEARCH
* The drawn slicers trip mV away from their DAC threshold, and the trip moves with the previous
* decision (slicer notes), so the 2 and 0.5 mV decisions are set from each copy's own trips. From edge
* 5 on the transient pauses 0.5 ns before each edge to set the step sources. Edges 5 to 18 halve two
* brackets of the overdrive reached at the clock edge: the rising trip, probed after a 0, and the
* falling trip, probed after a 1. Both start between the overdrives of edges 4 and 3. A bracket
* narrower than 0.2 mV is left alone and its edge only turns the state over. A decision is read from
* the latches when the next edge is set, and copy a counts one only when all three slicers agree, so a
* slicer that has not settled by then counts as not having turned. Edge 19 decides 0, and edges 20 to
* 23 decide +2, -2, +0.5 and -0.5 mV from the middle of the brackets. A bracket left wider than 1 mV
* fails the run.
* The overdrive at an edge lags its setting by a share of the step from the edge before, which is
* fitted on edges 1 to 4 and taken off each setting.
set map_y1 = "$&y1"
set map_gain = "$&gain"
set map_m8 = "$&m8"
let tpause = 1n + 1.6n * 5 - 0.5n
let tstop = 1n + 1.6n * 23 + 1.7n
stop when time > $&tpause
tran 2p $&tstop 0 7p

* The vectors below belong to the transient's plot. Each holds copy a's entries first and then copy
* b's: the commanded and the reached overdrive at every edge, the probe kind of every edge (1 rising,
* -1 falling, 0 none), the brackets (rising low and high, falling low and high), the lag and miss of
* the settings, and the last decision.
let x1 = -0.04
let y1 = $map_y1
let gain = $map_gain
let m8 = $map_m8
let nedges = 23
let search_last = 18
let reset_edge = 19
let goal = 0.2m
let row = nedges + 1
let cmd = 0 * vector(2 * row)
let od = 0 * vector(2 * row)
let probe = 0 * vector(2 * row)
let bracket = 0 * vector(8)
let lag = 0 * vector(4)
let state = 0 * vector(2)
let c = 0
while c < 2
  let cmd[c * row] = -0.02
  let cmd[c * row + 1] = 0.02
  let cmd[c * row + 2] = -0.02
  let cmd[c * row + 3] = 0.008
  let cmd[c * row + 4] = -0.008
  let c = c + 1
end

let k = 5
while k <= nedges
  let n = length(time)
  let index = vector(n)
  let vh = v(vdd)[0] / 2
  let c = 0
  while c < 2
    if c = 0
      set copy = a
      let first = 0
      let last_slicer = 2
    else
      set copy = b
      let first = 1
      let last_slicer = 1
    end
    let base = c * row
    let odv = v(inp$copy) - v(inn$copy) - v(xbank{$copy}.thp1) + v(xbank{$copy}.thn1)

    * overdrive at the clock edges not yet read
    let j = k - 1
    if k = 5
      let j = 1
    end
    while j < k
      let tfrom = 1n + 1.6n * j - 0.3n
      let above = (v(clk$copy) gt vh) * (time ge tfrom)
      let iclk = vecmin(above * index + (1 - above) * 1e12)
      if iclk >= n - 1
        echo "timing: clock edge $&j of copy $copy not found in the trip search"
        let fail = 1
        let iclk = n - 1
      end
      let od[base + j] = odv[iclk]
      let j = j + 1
    end

    * lag and first brackets from edges 1 to 4
    if k = 5
      let step = cmd[base + 1, base + 4] - cmd[base, base + 3]
      let miss = od[base + 1, base + 4] - cmd[base + 1, base + 4]
      let step_mean = mean(step)
      let miss_mean = mean(miss)
      let share = mean((step - step_mean) * (miss - miss_mean)) / mean((step - step_mean) * (step - step_mean))
      let lag[2 * c] = share
      let lag[2 * c + 1] = miss_mean - share * step_mean
      let bracket[4 * c] = od[base + 4]
      let bracket[4 * c + 1] = od[base + 3]
      let bracket[4 * c + 2] = od[base + 4]
      let bracket[4 * c + 3] = od[base + 3]
    end

    * decision of the edge before, 1, 0 or -1 when the slicers disagree or one is undecided
    let high = 0
    let low = 0
    let slicer = first
    while slicer <= last_slicer
      let qv = v(xbank{$copy}.q$&slicer)
      if qv[n - 1] > 1.6 * vh
        let high = high + 1
      end
      if qv[n - 1] < 0.4 * vh
        let low = low + 1
      end
      let slicer = slicer + 1
    end
    let decided = -1
    if high = last_slicer - first + 1
      let decided = 1
    end
    if low = last_slicer - first + 1
      let decided = 0
    end

    * bracket update from a probe
    let j = k - 1
    let reached = od[base + j]
    if j >= 5 & j <= search_last
      if probe[base + j] = 1
        if decided = 1
          let bracket[4 * c + 1] = min(bracket[4 * c + 1], reached)
        else
          let bracket[4 * c] = max(bracket[4 * c], reached)
        end
      end
      if probe[base + j] = -1
        if decided = 0
          let bracket[4 * c + 2] = max(bracket[4 * c + 2], reached)
        else
          let bracket[4 * c + 3] = min(bracket[4 * c + 3], reached)
        end
      end
    end
    if k > 5
      let state[c] = decided
    end

    * overdrive wanted at edge k
    let rise = (bracket[4 * c] + bracket[4 * c + 1]) / 2
    let fall = (bracket[4 * c + 2] + bracket[4 * c + 3]) / 2
    let direct = 0
    let want = -0.008
    if k <= search_last
      if state[c] = 0
        let probe[base + k] = 1
        let want = rise
        if bracket[4 * c + 1] - bracket[4 * c] < goal
          let probe[base + k] = 0
          let want = bracket[4 * c + 1] + 1m
        end
      end
      if state[c] = 1
        let probe[base + k] = -1
        let want = fall
        if bracket[4 * c + 3] - bracket[4 * c + 2] < goal
          let probe[base + k] = 0
          let want = bracket[4 * c + 2] - 1m
        end
      end
      if state[c] = -1
        let direct = 1
      end
    end
    if k = reset_edge
      let direct = 1
    end
    if k = reset_edge + 1
      let want = rise + 2m
    end
    if k = reset_edge + 2
      let want = fall - 2m
    end
    if k = reset_edge + 3
      let want = rise + 0.5m
    end
    if k = reset_edge + 4
      let want = fall - 0.5m
    end
    let setting = want
    if direct = 0
      let setting = (want - lag[2 * c + 1] + lag[2 * c] * cmd[base + k - 1]) / (1 + lag[2 * c])
    end
    let cmd[base + k] = setting
    let level = (x1 + (setting - y1) / gain) / 2 - m8
    alter vstepp$copy dc = $&level
    alter vstepn$copy dc = $&level
    let c = c + 1
  end

  let k = k + 1
  delete all
  if k <= nedges
    let tpause = 1n + 1.6n * k - 0.5n
    stop when time > $&tpause
  end
  resume
end

* overdrive at the last edge
let n = length(time)
let index = vector(n)
let vh = v(vdd)[0] / 2
let tfrom = 1n + 1.6n * nedges - 0.3n
let odv = v(inpa) - v(inna) - v(xbanka.thp1) + v(xbanka.thn1)
let above = (v(clka) gt vh) * (time ge tfrom)
let od[nedges] = odv[vecmin(above * index + (1 - above) * 1e12)]
let odv = v(inpb) - v(innb) - v(xbankb.thp1) + v(xbankb.thn1)
let above = (v(clkb) gt vh) * (time ge tfrom)
let od[row + nedges] = odv[vecmin(above * index + (1 - above) * 1e12)]

let spans = 0 * vector(4)
let spans[0] = bracket[1] - bracket[0]
let spans[1] = bracket[3] - bracket[2]
let spans[2] = bracket[5] - bracket[4]
let spans[3] = bracket[7] - bracket[6]
let trip_span = vecmax(spans)
if trip_span > 1m
  echo "timing: the trip search left a bracket of $&trip_span V, too wide for 0.5 mV"
  let fail = 1
end

let douta = v(sumpa) - v(sumna)
let doutb = v(sumpb) - v(sumnb)
let vh = v(vdd)[0] / 2
let npoints = length(time)
let index = vector(npoints)

* WORST CASES
* Elements 0 to 3 hold the 20, 8, 2 and 0.5 mV decisions.
let sa = -1 * unitvec(4)
let q = -1 * unitvec(4)
let qb = -1 * unitvec(4)
let later = -1 * unitvec(4)
let latch = -1 * unitvec(4)
let settle = -1 * unitvec(4)
let kick = -1 * unitvec(4)
let drift = -1 * unitvec(4)
let tap_all = -1 * unitvec(4)
let tap_single = -1 * unitvec(4)

* DECISIONS AT THE MEASURED EDGES
* Decisions 1 to 8 are those of copy a and 9 to 16 those of copy b, at clock edges 1 to 4 and 20 to
* 23. Odd decisions are 1, even ones 0. The copies meet only at ideal sources and run at the same
* time, so both have the same clock edges.
let edge = 1
while edge <= 16
  let order = edge - 8 * floor((edge - 1) / 8)
  let clock_edge = order
  if order > 4
    let clock_edge = order + 15
  end
  let tedge = 1n + 1.6n * clock_edge
  let tfrom = tedge - 0.3n
  let tto = tedge + 1.5n
  if edge <= 8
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

  * LATCH RELEASE
  * Once the clock falls, the deciding StrongARM output precharges, and as it passes the latch's
  * input inverter the q or qb driver lets go of the tap gate. The gate is kicked past the rail and
  * the keeper brings it back over nanoseconds, so the tap current moves by a few percent until the
  * next decision drives the gate again. The other half samples before the release, so the level
  * that counts is the one the latch drives.
  let trel = -1
  if rising = 1
    meas tran trel when v(xbank{$copy}.outn$&last_slicer)=$&vh rise=1 from=$&tsa to=$&tto
  else
    meas tran trel when v(xbank{$copy}.outp$&last_slicer)=$&vh rise=1 from=$&tsa to=$&tto
  end
  if trel < 0
    echo "timing: no latch release after edge $&edge"
    let fail = 1
    let trel = tclk + 1.2n
  end

  * OTHER SUMMER SETTLING
  * The output is settled at the first time after which the differential output stays within 10 %
  * of its step until the release. The final value is its mean over the 100 ps before the release
  * and the starting value its mean over the 100 ps before the edge. At 20 and 8 mV a final value
  * more than 2 % of the step away from the mean 200 ps earlier fails, because a slow tail would
  * otherwise pass as settled. At 2 and 0.5 mV the latch may still be resolving then, so that
  * difference is printed instead.
  let t1 = tclk - 0.15n
  let t2 = tclk - 0.05n
  let t3 = trel - 0.1n
  let t4 = trel
  let t5 = trel - 0.3n
  let t6 = trel - 0.2n
  let tend = trel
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
  let drift[drive] = max(drift[drive], 100 * abs(after - late) / abs(step))
  if drive < 2 & abs(after - late) > 0.02 * abs(step)
    echo "timing: the summer still drifts at the end of edge $&edge"
    let fail = 1
  end
  let band = 0.1 * abs(step)
  let error = abs(dout$copy - after)
  let tnext = tclk + 1.5n
  let released = (time ge trel) * (time le tnext)
  let kick[drive] = max(kick[drive], 100 * vecmax(error * released) / abs(step))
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
  if edge <= 8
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
let kick_pct = kick[0]
echo "release_kick_pct = $&kick_pct"

* SMALLER OVERDRIVES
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

let sa_ps = 1e12 * sa[2]
let q_ps = 1e12 * q[2]
let qb_ps = 1e12 * qb[2]
let tap_all_ps = 1e12 * tap_all[2]
let tap_single_ps = 1e12 * tap_single[2]
let tap_ps = max(tap_all_ps, tap_single_ps)
echo "clock_to_tap_2mv_ps = $&tap_ps"
echo "sa_2mv_ps = $&sa_ps"
echo "q_2mv_ps = $&q_ps"
echo "qb_2mv_ps = $&qb_ps"
echo "tap_2mv_ps = $&tap_ps"
echo "tap_all_2mv_ps = $&tap_all_ps"
echo "tap_single_2mv_ps = $&tap_single_ps"
let drift_pct = drift[2]
echo "drift_2mv_pct = $&drift_pct"

let sa_ps = 1e12 * sa[3]
let q_ps = 1e12 * q[3]
let qb_ps = 1e12 * qb[3]
let tap_all_ps = 1e12 * tap_all[3]
let tap_single_ps = 1e12 * tap_single[3]
let tap_ps = max(tap_all_ps, tap_single_ps)
echo "clock_to_tap_0p5mv_ps = $&tap_ps"
echo "sa_0p5mv_ps = $&sa_ps"
echo "q_0p5mv_ps = $&q_ps"
echo "qb_0p5mv_ps = $&qb_ps"
echo "tap_0p5mv_ps = $&tap_ps"
echo "tap_all_0p5mv_ps = $&tap_all_ps"
echo "tap_single_0p5mv_ps = $&tap_single_ps"
let drift_pct = drift[3]
echo "drift_0p5mv_pct = $&drift_pct"

* TRIPS
* Middles of the brackets from the DAC threshold, their widest width, and the smallest overdrive
* past the middle that the 2 and 0.5 mV decisions of either copy reached at the clock edge.
let trip_rise_a_mv = 1e3 * (bracket[0] + bracket[1]) / 2
let trip_fall_a_mv = 1e3 * (bracket[2] + bracket[3]) / 2
let trip_rise_b_mv = 1e3 * (bracket[4] + bracket[5]) / 2
let trip_fall_b_mv = 1e3 * (bracket[6] + bracket[7]) / 2
let trip_span_mv = 1e3 * trip_span
let past = 0 * vector(4)
let past[0] = 1e3 * od[20] - trip_rise_a_mv
let past[1] = trip_fall_a_mv - 1e3 * od[21]
let past[2] = 1e3 * od[row + 20] - trip_rise_b_mv
let past[3] = trip_fall_b_mv - 1e3 * od[row + 21]
let overdrive_2mv_mv = vecmin(past)
let past[0] = 1e3 * od[22] - trip_rise_a_mv
let past[1] = trip_fall_a_mv - 1e3 * od[23]
let past[2] = 1e3 * od[row + 22] - trip_rise_b_mv
let past[3] = trip_fall_b_mv - 1e3 * od[row + 23]
let overdrive_0p5mv_mv = vecmin(past)
echo "trip_rise_a_mv = $&trip_rise_a_mv"
echo "trip_fall_a_mv = $&trip_fall_a_mv"
echo "trip_rise_b_mv = $&trip_rise_b_mv"
echo "trip_fall_b_mv = $&trip_fall_b_mv"
echo "trip_span_mv = $&trip_span_mv"
echo "overdrive_2mv_mv = $&overdrive_2mv_mv"
echo "overdrive_0p5mv_mv = $&overdrive_0p5mv_mv"
.endc
.end
