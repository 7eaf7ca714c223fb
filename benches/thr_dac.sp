thr_dac code sweep

.param ib_scale=1

* SUPPLIES
vdd vdd 0 {vdd}
vdac vdda 0 {vdd}

* BIAS REFERENCE
* The bias block makes ib track res_high_po, so the reference current is taken from a load-size
* kit resistor held at a fixed voltage and copied into ib.
vref rref 0 0.292
xrref rref rsense 0 sky130_fd_pr__res_high_po w=0.69 l=5.1
vsense rsense 0 0
fib vdd ibsrc vsense {0.1*ib_scale}
vib ibsrc ib 0

* CODE
* vcode is the offset-binary code (code + 128), so d7 is its inverted top bit.
vcode u 0 0
bd7 d7 0 v = {vdd}*(1 - floor(v(u)/128 + 1e-3) + 2*floor(v(u)/256 + 1e-3))
bd6 d6 0 v = {vdd}*(floor(v(u)/64 + 1e-3) - 2*floor(v(u)/128 + 1e-3))
bd5 d5 0 v = {vdd}*(floor(v(u)/32 + 1e-3) - 2*floor(v(u)/64 + 1e-3))
bd4 d4 0 v = {vdd}*(floor(v(u)/16 + 1e-3) - 2*floor(v(u)/32 + 1e-3))
bd3 d3 0 v = {vdd}*(floor(v(u)/8 + 1e-3) - 2*floor(v(u)/16 + 1e-3))
bd2 d2 0 v = {vdd}*(floor(v(u)/4 + 1e-3) - 2*floor(v(u)/8 + 1e-3))
bd1 d1 0 v = {vdd}*(floor(v(u)/2 + 1e-3) - 2*floor(v(u)/4 + 1e-3))
bd0 d0 0 v = {vdd}*(floor(v(u) + 1e-3) - 2*floor(v(u)/2 + 1e-3))

* DUT
xdac d7 d6 d5 d4 d3 d2 d1 d0 thp thn ib vdda 0 thr_dac

* WIRE TO THE STRONGARM
cw_thp thp 0 5f $ wire estimate
cw_thn thn 0 5f $ wire estimate

.control
set num_threads=1
dc vcode 0 255 1
let diff = v(thp) - v(thn)
let npts = length(diff)
if npts <> 256
  echo "thr_dac: dc sweep gave $&npts points, expected 256"
  quit 1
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

* SUPPLY AT CODE 0
let supply_ua = 1e6 * (-i(vdac)[128] + i(vib)[128])

echo "lsb_mv = $&lsb_mv"
echo "range_pos_mv = $&range_pos_mv"
echo "range_neg_mv = $&range_neg_mv"
echo "inl_lsb = $&inl"
echo "monotonic = $&mono"
echo "supply_ua = $&supply_ua"
.endc
.end
