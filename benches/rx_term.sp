Termination and pad testbench

* SUPPLIES
vdd vdd 0 {vdd}

* DIFFERENTIAL RESISTANCE
* 100 mV across the termination at a 1.3 V common mode, pads attached
vp inp 0 1.35
vn inn 0 1.25
xpadp inp vdd 0 rx_pad
xpadn inn vdd 0 rx_pad
xterm inp inn 0 rx_term

* PAD CAPACITANCE
vpad padnode 0 dc 1.3 ac 1
xpad padnode vdd 0 rx_pad

.control
set num_threads=1
op
let r_diff = 0.1/(-i(vp))
echo "r_diff_ohm = $&r_diff"

* Imaginary current over omega at 625 MHz
ac lin 1 625e6 625e6
let pad_cap = -imag(i(vpad))/(2*pi*625e6)*1e15
echo "pad_cap_ff = $&pad_cap"
.endc
.end
