digital lane slice, word margin against the latch output time

.include benches/digital_slice.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CLOCK DELAY
tran 20p 6n 0 100p
meas tran vsupply max v(vdd)
let vmid = vsupply/2
meas tran dbuf trig v(ck0s) val=$&vmid rise=2 targ v(cke) val=$&vmid rise=2
if dbuf < 0
  echo "error: clock delay not measured"
  quit 1
end
set dbuf_s = "$&dbuf"
let vlow = vsupply*0.2
let vhigh = vsupply*0.8
set vlow_s = "$&vlow"
set vmid_s = "$&vmid"
set vhigh_s = "$&vhigh"

* MARGIN SWEEP
* Short runs at both nominal offsets and then further out, in ns from the slicer clock edge,
* until words fail.
foreach offset 0.6 0.2 0.1 0.05 0 -0.05 -0.1 -0.2 0.8 1.0 1.1 1.2 1.3 1.4
  let shift = $dbuf_s + $offset*1e-9
  alterparam ddata = $&shift
  reset
  tran 20p 26n 0 100p
  let offset_ns = time*0 + $offset
  let clock_delay_ns = time*0 + $dbuf_s*1e9
  linearize
  wrdata digital_$offset offset_ns clock_delay_ns v(ck0s) v(ck180s) v(cked) v(ckod) v(ld_e) v(ld_o) v(clk156) v(t0es) v(t1es) v(t2es) v(erres) v(t0os) v(t1os) v(t2os) v(erros)
+ v(dout_e0) v(dout_e1) v(dout_e2) v(dout_e3) v(dout_e4) v(dout_e5) v(dout_e6) v(dout_e7) v(dout_e8) v(dout_e9) v(dout_e10) v(dout_e11) v(dout_o0) v(dout_o1) v(dout_o2) v(dout_o3) v(dout_o4) v(dout_o5) v(dout_o6) v(dout_o7) v(dout_o8) v(dout_o9) v(dout_o10) v(dout_o11)
end
.endc
.end
