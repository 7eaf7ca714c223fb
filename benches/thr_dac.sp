thr_dac code sweep and step settling

.param tslot=16n

* SUPPLIES
vdd vdd 0 {vdd}
vdac vdda 0 {vdd}

* BIAS
iiref 0 iref 50u
xbias iref ib_ctle ib_sume ib_sumo ib_tape0 ib_tape1 ib_tape2 ib_tapo0 ib_tapo1 ib_tapo2
+ ibsrc ib_thre1 ib_thre2 ib_thre3 ib_thro0 ib_thro1 ib_thro2 ib_thro3 vdd 0 bias
vib ibsrc ib 0

* UNUSED BIAS OUTPUTS
* Each ends in a copy of the mirror input that takes it in the lane.
xlctle ib_ctle ib_ctle 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlsume ib_sume ib_sume 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlsumo ib_sumo ib_sumo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xltape0 ib_tape0 ib_tape0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xltape1 ib_tape1 ib_tape1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xltape2 ib_tape2 ib_tape2 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xltapo0 ib_tapo0 ib_tapo0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xltapo1 ib_tapo1 ib_tapo1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xltapo2 ib_tapo2 ib_tapo2 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xlthre1 ib_thre1 ib_thre1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthre2 ib_thre2 ib_thre2 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthre3 ib_thre3 ib_thre3 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthro0 ib_thro0 ib_thro0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthro1 ib_thro1 ib_thro1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthro2 ib_thro2 ib_thro2 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthro3 ib_thro3 ib_thro3 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CODE
* Plain sources count the offset-binary code u = code + 128 up by one each slot, so d7 is the inverted
* top bit. The control section later turns them into a step between two codes.
vd0 d0 0 pulse(0 {vdd} {tslot} 100p 100p {tslot - 100p} {2*tslot})
vd1 d1 0 pulse(0 {vdd} {2*tslot} 100p 100p {2*tslot - 100p} {4*tslot})
vd2 d2 0 pulse(0 {vdd} {4*tslot} 100p 100p {4*tslot - 100p} {8*tslot})
vd3 d3 0 pulse(0 {vdd} {8*tslot} 100p 100p {8*tslot - 100p} {16*tslot})
vd4 d4 0 pulse(0 {vdd} {16*tslot} 100p 100p {16*tslot - 100p} {32*tslot})
vd5 d5 0 pulse(0 {vdd} {32*tslot} 100p 100p {32*tslot - 100p} {64*tslot})
vd6 d6 0 pulse(0 {vdd} {64*tslot} 100p 100p {64*tslot - 100p} {128*tslot})
vd7 d7 0 pulse({vdd} 0 {128*tslot} 100p 100p {128*tslot - 100p} {256*tslot})

* DUT
xdac d7 d6 d5 d4 d3 d2 d1 d0 thp thn ib vdda 0 thr_dac
cw_thp thp 0 5f $ wire estimate
cw_thn thn 0 5f $ wire estimate

* ERROR SLICER LOAD
* The StrongARM and its latch as in the lane, on a source with the summer's output resistance. Its
* clock starts after the code sweep, so the static curve is taken with the slicer in precharge.
vclk clks 0 pulse(0 {vdd} {256*tslot + 0.95n} 100p 100p 700p 1.6n)
rclk clks clk 50
vinp inps 0 1.35
vinn inns 0 1.35
xrinp inps inp 0 sky130_fd_pr__res_high_po w=5.73 l=5.77 $ a summer load
xrinn inns inn 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xsa inp inn thp thn clk outp outn vdd 0 strongarm
xlatch outn outp q qb qo vdd 0 sr_latch
cw_qo qo 0 10f $ wire estimate

.options klu
.control
set num_threads=1
let fail = 0

* CODE SWEEP
tran 100p 4.096u 0 1n
let vsupply = v(vdd)[0]
set vsupply = "$&vsupply"
linearize v(thp) v(thn) i(vdac) i(vib)
let tslot = 16n
let step = time[1] - time[0]
if length(time) < floor(256 * tslot / step)
  echo "thr_dac: the code sweep ended early"
  quit 1
end

* Each code is read over the last 2 ns of its slot
let diff = vector(256)
let k = 0
while k < 256
  let i1 = floor(((k + 1) * tslot - 2n) / step)
  let i2 = floor(((k + 1) * tslot - 0.2n) / step)
  let diff[k] = mean(v(thp)[i1,i2] - v(thn)[i1,i2])
  if k = 128
    let supply_ua = 1e6 * mean(-i(vdac)[i1,i2] + i(vib)[i1,i2])
  end
  let k = k + 1
end

* LSB AND RANGE
let lsb = (diff[228] - diff[28]) / 200
let lsb_mv = 1000 * lsb
let range_pos_mv = 1000 * diff[255]
let range_neg_mv = -1000 * diff[0]
if lsb <= 0
  echo "thr_dac: the output does not rise with the code"
  quit 1
end

* INL OVER +-100 CODES
let inl = 0
let k = 28
while k <= 228
  let line = diff[28] + (k - 28) * lsb
  let err = abs(diff[k] - line) / lsb
  if err > inl
    let inl = err
  end
  let k = k + 1
end

* MONOTONICITY OVER ALL CODES
let mono = 1
let k = 1
while k < 256
  if diff[k] <= diff[k - 1]
    let mono = 0
  end
  let k = k + 1
end
echo "lsb_mv = $&lsb_mv"
echo "range_pos_mv = $&range_pos_mv"
echo "range_neg_mv = $&range_neg_mv"
echo "inl_lsb = $&inl"
echo "monotonic = $&mono"
echo "supply_ua = $&supply_ua"
set lsb = "$&lsb"

* STEP OF 2 DLEV
* The error slicer swaps between about -dLev and +dLev, codes -37 and +38 (u = 91 and 166), with its
* clock running. The code steps up at 10.2 ns and back at 40.2 ns. Each level is read over the clock
* period before the next step, and a level that still moves by half an LSB from 20 ns on fails,
* because a slow tail would otherwise pass as settled.
alter @vd7[pulse] = [ $vsupply 0 10.2e-9 1e-10 1e-10 30e-9 1 ]
alter @vd6[pulse] = [ $vsupply 0 10.2e-9 1e-10 1e-10 30e-9 1 ]
alter @vd5[pulse] = [ 0 $vsupply 10.2e-9 1e-10 1e-10 30e-9 1 ]
alter @vd4[pulse] = [ $vsupply 0 10.2e-9 1e-10 1e-10 30e-9 1 ]
alter @vd3[pulse] = [ $vsupply 0 10.2e-9 1e-10 1e-10 30e-9 1 ]
alter @vd2[pulse] = [ 0 $vsupply 10.2e-9 1e-10 1e-10 30e-9 1 ]
alter @vd1[pulse] = [ $vsupply $vsupply 10.2e-9 1e-10 1e-10 30e-9 1 ]
alter @vd0[pulse] = [ $vsupply 0 10.2e-9 1e-10 1e-10 30e-9 1 ]
alter @vclk[pulse] = [ 0 $vsupply 0.95e-9 1e-10 1e-10 7e-10 1.6e-9 ]
tran 2p 70.2n 0 10p
let dth = v(thp) - v(thn)
let npoints = length(time)
let index = vector(npoints)
if vecmax(time) < 70.1n
  echo "thr_dac: the step transient ended early"
  quit 1
end

let tau = 0
let settle_lsb = 0
let settle = 0
let edge = 0
while edge < 2
  let tstep = 10.25n + 30n * edge
  let t1 = tstep - 1.6n
  let t3 = tstep + 28.4n
  let t4 = tstep + 30n
  let t5 = tstep + 20n
  let t6 = tstep + 21.6n
  let before = -9
  let after = -9
  let late = -9
  meas tran before avg dth from=$&t1 to=$&tstep
  meas tran after avg dth from=$&t3 to=$&t4
  meas tran late avg dth from=$&t5 to=$&t6
  if before < -8 | after < -8 | late < -8
    echo "thr_dac: no threshold level around step $&edge"
    let fail = 1
  end
  if abs(after - late) > 0.5 * $lsb
    echo "thr_dac: the threshold still drifts at the end of step $&edge"
    let fail = 1
  end
  let size = abs(after - before)
  if size < 0.1
    echo "thr_dac: the threshold did not step"
    let fail = 1
    let size = 1
  end
  let error = abs(dth - after) / size
  let window = (time ge tstep) * (time le t3)
  let istart = vecmax((time lt tstep) * index)
  let last50 = max(istart, vecmax((error gt 0.5) * window * index))
  let last10 = max(istart, vecmax((error gt 0.1) * window * index))
  let lastlsb = max(istart, vecmax((error * size gt $lsb) * window * index))
  if lastlsb >= vecmax(window * index)
    echo "thr_dac: the step did not settle inside its window"
    let fail = 1
  end
  let t50 = time[last50]
  let t10 = time[last10]
  let tlsb = time[lastlsb]
  let tau = max(tau, (t10 - t50) / ln(5))
  let settle = max(settle, t10 - tstep)
  let settle_lsb = max(settle_lsb, tlsb - tstep)
  echo "step $&edge: $&before to $&after V, 10 % at $&t10, 1 LSB at $&tlsb"
  let edge = edge + 1
end
if fail > 0
  echo "thr_dac: a measurement failed, no figures printed"
  quit 1
end
let step_mv = 1000 * size
let tau_ns = 1e9 * tau
let settle_10pct_ns = 1e9 * settle
let settle_lsb_ns = 1e9 * settle_lsb
echo "step_mv = $&step_mv"
echo "tau_ns = $&tau_ns"
echo "settle_10pct_ns = $&settle_10pct_ns"
echo "settle_lsb_ns = $&settle_lsb_ns"
.endc
.end
