Termination and pad testbench

* SUPPLIES AND TRIM CODE
vdd vdd 0 {vdd}
vt2 term2 0 0
vt1 term1 0 0
vt0 term0 0 0

* LINE
* 100 mV across the pins at a 1.3 V common mode, as production test measures the trim
vp inp 0 dc 1.35 ac 0.5
vn inn 0 dc 1.25 ac 0.5 180
xpadp inp vdd 0 rx_pad
xpadn inn vdd 0 rx_pad
xterm inp inn term2 term1 term0 vdd 0 rx_term

* PAD CAPACITANCE
vpad padnode 0 dc 1.3 ac 1
xpad padnode vdd 0 rx_pad

.control
set num_threads=1

* Vectors made before the first analysis live in the const plot, so every later op still sees them
let supply = 0
let reset_code = 4
let code = 0
let best = -1
let best_ohm = 0
let untrimmed = 0
let step = 0
let step_pct = 0
let previous = 0
let ohm = 0
let level2 = 0
let level1 = 0
let level0 = 0
let r_diff = 0
let line_cap = 0
let pad_cap = 0
let worst_pct = 0
let high = 0
let low = 0
let r_small = 0
let r_large = 0
let moved = 0
op
let supply = v(vdd)

* TRIM
* Every code is measured and the one nearest 100 ohm is kept, the lower code on a tie
while code < 8
  let level2 = supply*floor(code/4)
  let level1 = supply*(floor(code/2) - 2*floor(code/4))
  let level0 = supply*(code - 2*floor(code/2))
  alter vt2 dc = $&level2
  alter vt1 dc = $&level1
  alter vt0 dc = $&level0
  op
  let ohm = 0.1/(-i(vp))
  echo "code $&code ohm $&ohm"
  if best < 0
    let best = code
    let best_ohm = ohm
  end
  if abs(ohm - 100) < abs(best_ohm - 100)
    let best = code
    let best_ohm = ohm
  end
  if code = reset_code
    let untrimmed = ohm
  end
  if code > 0
    let step = 100*abs(ohm/previous - 1)
    if step > step_pct
      let step_pct = step
    end
  end
  let previous = ohm
  let code = code + 1
end

* TRIMMED CODE
let level2 = supply*floor(best/4)
let level1 = supply*(floor(best/2) - 2*floor(best/4))
let level0 = supply*(best - 2*floor(best/2))
alter vt2 dc = $&level2
alter vt1 dc = $&level1
alter vt0 dc = $&level0
op
let r_diff = 0.1/(-i(vp))
echo "r_diff_ohm = $&r_diff"
echo "term_code = $&best"
echo "r_untrimmed_ohm = $&untrimmed"
echo "term_step_pct = $&step_pct"

* Pin capacitance of one line and the pad alone, from the imaginary current over omega at 625 MHz
ac lin 1 625e6 625e6
let line_cap = -2*imag(i(vp))/(2*pi*625e6)*1e15
let pad_cap = -imag(i(vpad))/(2*pi*625e6)*1e15
echo "line_cap_ff = $&line_cap"
echo "pad_cap_ff = $&pad_cap"

* LARGE SIGNAL
* Chord resistance at 0.2 V a side against 50 mV a side of the same sign, at each end of the
* common-mode range
foreach common 1.25 1.40
  foreach sign 1 -1
    let high = $common + 0.05*$sign
    let low = $common - 0.05*$sign
    alter vp dc = $&high
    alter vn dc = $&low
    op
    let r_small = 0.1*$sign/(-i(vp))
    let high = $common + 0.2*$sign
    let low = $common - 0.2*$sign
    alter vp dc = $&high
    alter vn dc = $&low
    op
    let r_large = 0.4*$sign/(-i(vp))
    let moved = 100*abs(r_large/r_small - 1)
    echo "common $common sign $sign ohm $&r_large small $&r_small"
    if moved > worst_pct
      let worst_pct = moved
    end
  end
end
echo "term_large_signal_pct = $&worst_pct"
.endc
.end
