StrongARM slicer offset before and after threshold trim

.param vin=0 b7=0 b6=0 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0

* SUPPLIES
vdd vdd 0 {vdd}

* BIAS REFERENCE
* The bias block makes ib track res_high_po, so the reference current is taken from a load-size
* kit resistor held at a fixed voltage and copied into ib.
vref rref 0 0.292
xrref rref rsense 0 sky130_fd_pr__res_high_po w=0.69 l=5.1
vsense rsense 0 0
fib vdd ib vsense 0.1

* THRESHOLD CODE
vd7 d7 0 {vdd*b7}
vd6 d6 0 {vdd*b6}
vd5 d5 0 {vdd*b5}
vd4 d4 0 {vdd*b4}
vd3 d3 0 {vdd*b3}
vd2 d2 0 {vdd*b2}
vd1 d1 0 {vdd*b1}
vd0 d0 0 {vdd*b0}
xdac d7 d6 d5 d4 d3 d2 d1 d0 thp thn ib vdd 0 thr_dac

* CLOCK
* Rising edges at 1.0, 2.6 and 4.2 ns, 100 ps ramps through 50 ohm.
vclk clks 0 pulse(0 {vdd} 0.95n 100p 100p 700p 1.6n)
rclk clks clk 50

* INPUT AT 1.35 V COMMON MODE
vinp inps 0 {1.35 + vin/2}
vinn inns 0 {1.35 - vin/2}
rinp inps inp 50
rinn inns inn 50

* SLICER
xsa inp inn thp thn clk outp outn vdd 0 strongarm
xlatch outn outp q qb qo vdd 0 sr_latch

* TAP SWITCH LOAD
vtap tapd 0 1.35
itap tapis 0 100u
xtap q qb tapd tapd tapis 0 tap_switch
cw_q q 0 10f $ wire estimate
cw_qb qb 0 10f $ wire estimate
cw_qo qo 0 10f $ wire estimate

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
tran 5p 5n
let vddv = v(vdd)[0]
set vtext = "$&vddv"
let qv = -10
meas tran qv find v(q) at=4.95n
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
tran 5p 5n
let qv = -10
meas tran qv find v(q) at=4.95n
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
  tran 5p 5n
  let qv = -10
  meas tran qv find v(q) at=4.95n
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
  tran 5p 5n
  let qv = -10
  meas tran qv find v(q) at=4.95n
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
  tran 5p 5n
  let qv = -10
  meas tran qv find v(q) at=4.95n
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
