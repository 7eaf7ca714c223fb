Slicer bank offset at code 0 and decision time at 20 mV overdrive, all three slicers

* CELLS OUTSIDE THIS CONFIGURATION
.include cells/bias.spice
.include cells/tap_dac.spice
.include cells/tap_switch.spice

* SUPPLIES
vdd vdd 0 {vdd}

* BIAS
* The bank's threshold DACs take ib_thre0 to ib_thre2, and the tap DACs behind its switches ib_tapo0 to ib_tapo2.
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
xlthre3 ib_thre3 ib_thre3 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthro0 ib_thro0 ib_thro0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthro1 ib_thro1 ib_thro1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthro2 ib_thro2 ib_thro2 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthro3 ib_thro3 ib_thro3 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CLOCK
* Rising edges at 1.0 ns + k*1.6 ns, 100 ps ramps through 50 ohm.
vclk clks 0 pulse(0 {vdd} 0.95n 100p 100p 700p 1.6n)
rclk clks clk 50

* INPUT
* Differential steps of -2*swing, +2*swing and -2*swing around 1.35 V, changed during precharge, on
* top of a static vin. The offset search holds swing at 0 and moves vin.
.param swing=0.01 vin=0
vinp inpc 0 pwl(0 {1.35-swing} 2.1n {1.35-swing} 2.2n {1.35+swing} 3.7n {1.35+swing} 3.8n {1.35-swing})
vinn innc 0 pwl(0 {1.35+swing} 2.1n {1.35+swing} 2.2n {1.35-swing} 3.7n {1.35-swing} 3.8n {1.35+swing})
vdinp inps inpc {vin/2}
vdinn innc inns {vin/2}
xrinp inps inp 0 sky130_fd_pr__res_high_po w=5.73 l=5.77 $ a summer load, so the bank sees the summer's output resistance
xrinn inns inn 0 sky130_fd_pr__res_high_po w=5.73 l=5.77

* DUT AT CODE 0 ON EVERY SLICER
xbank inp inn clk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ib_thre0 ib_thre1 ib_thre2
+ t0 t1 t2 tapd tapd is0 is1 is2 vdd 0 slicer_bank

* TAP DAC LOAD
* Each switch pair steers the other half's tap DAC at code 31 into a node held at the summer output
* common mode, and the unused share goes there through the compensation switches.
vtap tapd 0 1.35
xtapdac0 vdd vdd vdd vdd vdd is0 ic0 ib_tapo0 vdd 0 tap_dac
xtapdac1 vdd vdd vdd vdd vdd is1 ic1 ib_tapo1 vdd 0 tap_dac
xtapdac2 vdd vdd vdd vdd vdd is2 ic2 ib_tapo2 vdd 0 tap_dac
xtapcomp0 vdd vdd tapd tapd ic0 0 tap_switch
xtapcomp1 vdd vdd tapd tapd ic1 0 tap_switch
xtapcomp2 vdd vdd tapd tapd ic2 0 tap_switch

* THERMOMETER LOAD
* About 10 fF of therm2bin and demux4 input on each latch output.
xlt0 0 t0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlt1 0 t1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlt2 0 t2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.options klu
.control
set num_threads=1
tran 2p 5n
let vh = v(vdd)[0] / 2
set vhtext = "$&vh"
let bad = 0
let sa_worst = 0
let q_worst = 0
let later_worst = 0
let sa_first = 1
let sa_last = 0

* CYCLE 2 RISING AND CYCLE 3 FALLING, EVERY SLICER
foreach slicer 0 1 2
  foreach cycle 2 3
    let tfrom = 1n + 1.6n * ($cycle - 1) - 0.3n
    let tto = tfrom + 1.3n
    let tclk = -1
    let tsa = -1
    let tq = -1
    let tqb = -1
    meas tran tclk when v(clk)=$&vh rise=1 from=$&tfrom to=$&tto
    if $cycle = 2
      meas tran tsa when v(xbank.outn$slicer)=$&vh fall=1 from=$&tfrom to=$&tto
      meas tran tq when v(xbank.q$slicer)=$&vh rise=1 from=$&tfrom to=$&tto
      meas tran tqb when v(xbank.qb$slicer)=$&vh fall=1 from=$&tfrom to=$&tto
    else
      meas tran tsa when v(xbank.outp$slicer)=$&vh fall=1 from=$&tfrom to=$&tto
      meas tran tq when v(xbank.q$slicer)=$&vh fall=1 from=$&tfrom to=$&tto
      meas tran tqb when v(xbank.qb$slicer)=$&vh rise=1 from=$&tfrom to=$&tto
    end
    if tclk < 0 | tsa < 0 | tq < 0 | tqb < 0
      echo "bank: slicer $slicer cycle $cycle: an edge was not found"
      let bad = 1
    else
      let sa = tsa - tclk
      let later = max(tq, tqb) - tclk
      let sa_worst = max(sa_worst, sa)
      let q_worst = max(q_worst, later)
      let later_worst = max(later_worst, later - sa)
      let sa_first = min(sa_first, sa)
      let sa_last = max(sa_last, sa)
    end
  end
end
if bad = 1
  echo "bank: decision timing failed, no figures printed"
  quit 1
end
let clock_to_q_ps = 1e12 * q_worst
let sa_20mv_ps = 1e12 * sa_worst
let latch_later_ps = 1e12 * later_worst
let sa_spread_ps = 1e12 * (sa_last - sa_first)
echo "clock_to_q_ps = $&clock_to_q_ps"
echo "sa_20mv_ps = $&sa_20mv_ps"
echo "latch_later_ps = $&latch_later_ps"
echo "sa_spread_ps = $&sa_spread_ps"

* OFFSET SEARCH
* Each slicer's own flip point at code 0, read after the second decision. The input steps go once by
* alterparam and reset, so the extracted bank is parsed once more and not at every step. Each search
* step moves vin by alter, and the clock starts 0.8 ns earlier, since nothing moves before its first
* edge. A run decides all three slicers at one input, so a step at an input that an earlier search
* has run takes that run's latch levels. Each plot is dropped, and the search state stays in text
* variables and in vectors of the constant plot.
destroy all
set worst = 0
alterparam swing = 0
reset
let vddv = 2 * $vhtext
alter @vclk[pulse] = [ 0 $&vddv 0.15e-9 1e-10 1e-10 7e-10 1.6e-9 ]
let inputs = 0 * vector(24)
let levels0 = 0 * vector(24)
let levels1 = 0 * vector(24)
let levels2 = 0 * vector(24)
let runs = 0
foreach slicer 0 1 2
  set lo = -0.032
  set hi = 0.032
  foreach step 1 2 3 4 5 6 7 8
    let mid = ($lo + $hi) / 2
    set midtext = "$&mid"
    let found = -1
    let i = 0
    while i < runs
      if abs(inputs[i] - mid) < 1e-9
        let found = i
      end
      let i = i + 1
    end
    if found < 0
      let half = $midtext / 2
      alter vdinp dc = $&half
      alter vdinn dc = $&half
      tran 20p 2.6n
      let q0v = -10
      let q1v = -10
      let q2v = -10
      meas tran q0v find v(xbank.q0) at=2.5n
      meas tran q1v find v(xbank.q1) at=2.5n
      meas tran q2v find v(xbank.q2) at=2.5n
      set q0text = "$&q0v"
      set q1text = "$&q1v"
      set q2text = "$&q2v"
      destroy all
      if $q0text < -1 | $q1text < -1 | $q2text < -1
        echo "bank: a slicer gave no latch level in the offset search"
        quit 1
      end
      let found = runs
      let inputs[found] = $midtext
      let levels0[found] = $q0text
      let levels1[found] = $q1text
      let levels2[found] = $q2text
      let runs = runs + 1
    end
    let qv = levels{$slicer}[found]
    if qv > $vhtext
      set hi = $midtext
    else
      set lo = $midtext
    end
  end
  let flip = ($lo + $hi) / 2
  if abs(flip) > 0.031
    echo "bank: slicer $slicer flips outside the search range"
    quit 1
  end
  let flip_mv = 1000 * flip
  echo "flip_mv_$slicer = $&flip_mv"
  let worst = max($worst, abs(flip_mv))
  set worst = "$&worst"
end
echo "search_runs = $&runs"
echo "offset_mv = $worst"
.endc
.end
