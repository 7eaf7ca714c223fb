digital lane slice: clkbuf, clkdiv4, therm2bin and demux4 for both halves

.include benches/digital_slice.spice

.options klu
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

* LATE DATA
* The latch output changes 0.6 ns after the slicer clock edge. The latch sources are moved by alter,
* because alterparam and reset would parse the slice again.
let even_td = tstart + dbuf + 0.6n
let odd_td = even_td + 0.8n
foreach source vt0e vt1e vt2e verre
  alter $source td = $&even_td
end
foreach source vt0o vt1o vt2o verro
  alter $source td = $&odd_td
end
tran 20p 84n 0 100p
let iavg = 1
let ke_rise = -1
let ke_fall = -1
let ko_rise = -1
let ko_fall = -1
let skew_eo = -1
let skew_oe = -1
let lead = -999
meas tran iavg avg i(vvdd) from=20n to=58.4n
meas tran ke_rise trig v(cke) val=$vlow_s rise=20 targ v(cke) val=$vhigh_s rise=20
meas tran ke_fall trig v(cke) val=$vhigh_s fall=20 targ v(cke) val=$vlow_s fall=20
meas tran ko_rise trig v(cko) val=$vlow_s rise=20 targ v(cko) val=$vhigh_s rise=20
meas tran ko_fall trig v(cko) val=$vhigh_s fall=20 targ v(cko) val=$vlow_s fall=20
meas tran skew_eo trig v(cke) val=$vmid_s rise=20 targ v(cko) val=$vmid_s rise=20
meas tran skew_oe trig v(cko) val=$vmid_s rise=20 targ v(cke) val=$vmid_s rise=21
meas tran lead trig v(cked) val=$vmid_s rise=20 targ v(cke) val=$vmid_s rise=20
if lead < -900 or iavg > 0 or ke_rise < 0 or ke_fall < 0 or ko_rise < 0 or ko_fall < 0 or skew_eo < 0 or skew_oe < 0
  echo "error: clock or supply measurement failed"
  quit 1
end
let edge_ps = 1e12*max(max(ke_rise, ke_fall), max(ko_rise, ko_fall))
let skew_ps = 1e12*(skew_eo - 800p)
if abs(skew_oe - 800p) > abs(skew_eo - 800p)
  let skew_ps = 1e12*(skew_oe - 800p)
end
let supply = -iavg*1e6
let delay_ps = $dbuf_s*1e12
echo "ck_edge_ps = $&edge_ps"
echo "clock_skew_ps = $&skew_ps"
echo "clock_delay_ps = $&delay_ps"
let lead_ps = lead*1e12
echo "digital_clock_lead_ps = $&lead_ps"
echo "supply_ua = $&supply"
let offset_ns = time*0 + 0.6
let clock_delay_ns = time*0 + $dbuf_s*1e9
linearize
wrdata digital_0.6 offset_ns clock_delay_ns v(ck0s) v(ck180s) v(cked) v(ckod) v(ld_e) v(ld_o) v(clk156) v(t0es) v(t1es) v(t2es) v(erres) v(t0os) v(t1os) v(t2os) v(erros)
+ v(dout_e0) v(dout_e1) v(dout_e2) v(dout_e3) v(dout_e4) v(dout_e5) v(dout_e6) v(dout_e7) v(dout_e8) v(dout_e9) v(dout_e10) v(dout_e11) v(dout_o0) v(dout_o1) v(dout_o2) v(dout_o3) v(dout_o4) v(dout_o5) v(dout_o6) v(dout_o7) v(dout_o8) v(dout_o9) v(dout_o10) v(dout_o11)

* EARLY DATA
let even_td = tstart + $dbuf_s + 0.2n
let odd_td = even_td + 0.8n
foreach source vt0e vt1e vt2e verre
  alter $source td = $&even_td
end
foreach source vt0o vt1o vt2o verro
  alter $source td = $&odd_td
end
tran 20p 84n 0 100p
let offset_ns = time*0 + 0.2
let clock_delay_ns = time*0 + $dbuf_s*1e9
linearize
wrdata digital_0.2 offset_ns clock_delay_ns v(ck0s) v(ck180s) v(cked) v(ckod) v(ld_e) v(ld_o) v(clk156) v(t0es) v(t1es) v(t2es) v(erres) v(t0os) v(t1os) v(t2os) v(erros)
+ v(dout_e0) v(dout_e1) v(dout_e2) v(dout_e3) v(dout_e4) v(dout_e5) v(dout_e6) v(dout_e7) v(dout_e8) v(dout_e9) v(dout_e10) v(dout_e11) v(dout_o0) v(dout_o1) v(dout_o2) v(dout_o3) v(dout_o4) v(dout_o5) v(dout_o6) v(dout_o7) v(dout_o8) v(dout_o9) v(dout_o10) v(dout_o11)
.endc
.end
