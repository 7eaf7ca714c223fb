StrongARM slicer offset before and after threshold trim

.param vin=0 b7=0 b6=0 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0

* SUPPLIES
vdd vdd 0 {vdd}

* BIAS
* The slicer's threshold DAC takes ib_thre0, and the tap DAC behind its latch load ib_tapo0.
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
xltapo1 ib_tapo1 ib_tapo1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xltapo2 ib_tapo2 ib_tapo2 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xlthre1 ib_thre1 ib_thre1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthre2 ib_thre2 ib_thre2 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthre3 ib_thre3 ib_thre3 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthro0 ib_thro0 ib_thro0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthro1 ib_thro1 ib_thro1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthro2 ib_thro2 ib_thro2 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlthro3 ib_thro3 ib_thro3 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* THRESHOLD CODE
vd7 d7 0 {vdd*b7}
vd6 d6 0 {vdd*b6}
vd5 d5 0 {vdd*b5}
vd4 d4 0 {vdd*b4}
vd3 d3 0 {vdd*b3}
vd2 d2 0 {vdd*b2}
vd1 d1 0 {vdd*b1}
vd0 d0 0 {vdd*b0}
xdac d7 d6 d5 d4 d3 d2 d1 d0 thp thn ib_thre0 vdd 0 thr_dac

* CLOCK
* Rising edges at 1.0 and 2.6 ns, 100 ps ramps through 50 ohm. The latch is read at 3.3 ns, after the
* second decision, so each decision follows one at the same input.
vclk clks 0 pulse(0 {vdd} 0.95n 100p 100p 700p 1.6n)
rclk clks clk 50

* INPUT AT 1.35 V COMMON MODE
vinp inps 0 {1.35 + vin/2}
vinn inns 0 {1.35 - vin/2}
xrinp inps inp 0 sky130_fd_pr__res_high_po w=5.73 l=5.77 $ a summer load, so the slicer sees the summer's output resistance
xrinn inns inn 0 sky130_fd_pr__res_high_po w=5.73 l=5.77

* SLICER
xsa inp inn thp thn clk outp outn vdd 0 strongarm
xlatch outn outp q qb qo vdd 0 sr_latch

* TAP SWITCH LOAD
* The latch steers the other half's tap DAC at code 31 into a node held at the summer output
* common mode, and its unused share goes there through the compensation switch.
vtap tapd 0 1.35
xtapdac vdd vdd vdd vdd vdd tapis tapic ib_tapo0 vdd 0 tap_dac
xtap q qb tapd tapd tapis 0 tap_switch
xtapcomp vdd vdd tapd tapd tapic 0 tap_switch
cw_q q 0 10f $ wire estimate
cw_qb qb 0 10f $ wire estimate
cw_qo qo 0 10f $ wire estimate

.options klu
.control
set num_threads=1
let vh = 0
let qv = 0
let bad = 0

* INPUT ENDPOINTS AT CODE 0
* Every transient reloads the circuit with the current parameters and keeps its mismatch sample.
* Each result is copied out as text and its plot dropped, so that the search variables stay in
* the constant plot where the next reset cannot hide them.
let lo = -0.256
let hi = 0.256
alterparam vin = $&hi
reset
tran 20p 3.4n
let vddv = v(vdd)[0]
set vtext = "$&vddv"
let qv = -10
meas tran qv find v(q) at=3.3n
set qtext = "$&qv"
destroy all
let vh = $vtext / 2
let qv = $qtext
if qv < -1 | qv < vh
  echo "slicer: no decision 1 at +256 mV input"
  let bad = 1
end
alterparam vin = $&lo
reset
tran 20p 3.4n
let qv = -10
meas tran qv find v(q) at=3.3n
set qtext = "$&qv"
destroy all
let qv = $qtext
if qv < -1 | qv > vh
  echo "slicer: no decision 0 at -256 mV input"
  let bad = 1
end

* RAW OFFSET AT CODE 0
let k = 0
while k < 10
  let mid = (lo + hi) / 2
  alterparam vin = $&mid
  reset
  tran 20p 3.4n
  let qv = -10
  meas tran qv find v(q) at=3.3n
  set qtext = "$&qv"
  destroy all
  let qv = $qtext
  if qv < -1
    let bad = 1
  end
  if qv > vh
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let raw_offset = (lo + hi) / 2

* TRIM SEARCH AT ZERO INPUT
* u is the offset-binary code (code + 128), so d7 is its inverted top bit.
alterparam vin = 0
let u = 0
let weight = 128
while weight >= 1
  let trial = u + weight
  let p = 128
  let i = 7
  while i >= 0
    let bit = floor(trial / p) - 2 * floor(trial / (2 * p))
    if i = 7
      let bit = 1 - bit
    end
    let bitval = bit
    if i = 7
      alterparam b7 = $&bitval
    end
    if i = 6
      alterparam b6 = $&bitval
    end
    if i = 5
      alterparam b5 = $&bitval
    end
    if i = 4
      alterparam b4 = $&bitval
    end
    if i = 3
      alterparam b3 = $&bitval
    end
    if i = 2
      alterparam b2 = $&bitval
    end
    if i = 1
      alterparam b1 = $&bitval
    end
    if i = 0
      alterparam b0 = $&bitval
    end
    let p = p / 2
    let i = i - 1
  end
  reset
  tran 20p 3.4n
  let qv = -10
  meas tran qv find v(q) at=3.3n
  set qtext = "$&qv"
  destroy all
  let qv = $qtext
  if qv < -1
    let bad = 1
  end
  if qv > vh
    let u = trial
  end
  let weight = weight / 2
end
let trim_code = u - 128

* APPLY THE TRIM CODE
let p = 128
let i = 7
while i >= 0
  let bit = floor(u / p) - 2 * floor(u / (2 * p))
  if i = 7
    let bit = 1 - bit
  end
  let bitval = bit
  if i = 7
    alterparam b7 = $&bitval
  end
  if i = 6
    alterparam b6 = $&bitval
  end
  if i = 5
    alterparam b5 = $&bitval
  end
  if i = 4
    alterparam b4 = $&bitval
  end
  if i = 3
    alterparam b3 = $&bitval
  end
  if i = 2
    alterparam b2 = $&bitval
  end
  if i = 1
    alterparam b1 = $&bitval
  end
  if i = 0
    alterparam b0 = $&bitval
  end
  let p = p / 2
  let i = i - 1
end

* RESIDUAL OFFSET AT THE TRIM CODE
let lo = -0.032
let hi = 0.032
let k = 0
while k < 7
  let mid = (lo + hi) / 2
  alterparam vin = $&mid
  reset
  tran 20p 3.4n
  let qv = -10
  meas tran qv find v(q) at=3.3n
  set qtext = "$&qv"
  destroy all
  let qv = $qtext
  if qv < -1
    let bad = 1
  end
  if qv > vh
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let residual = (lo + hi) / 2

* RESULTS
* A search that ends at its own limit means the flip point lies outside it.
if abs(raw_offset) > 0.255 | abs(residual) > 0.031
  echo "slicer: a search ended at its limit"
  let bad = 1
end
if bad = 1
  echo "slicer: search failed, no figures printed"
  quit 1
end
let offset_mv = 1000 * abs(residual)
let raw_offset_mv = 1000 * abs(raw_offset)
let residual_mv = 1000 * residual
echo "trim_code = $&trim_code"
echo "residual_mv = $&residual_mv"
echo "offset_mv = $&offset_mv"
echo "raw_offset_mv = $&raw_offset_mv"
.endc
.end
