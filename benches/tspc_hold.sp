tspc_dff state held with the clock stopped

* SUPPLY
vvdd vdd 0 {vdd}

* CLOCK
* Stopped low from 1.9 to 5.0 ns and from 5.9 to 9.0 ns, then high from 9.1 to 12.2 ns
* and from 13.2 to 16.3 ns, each 3.2 ns as in a 156.25 MHz half period.
vclk clks 0 pwl(0 0 1n 0 1.1n {vdd} 1.8n {vdd} 1.9n 0 5n 0 5.1n {vdd} 5.8n {vdd} 5.9n 0
+ 9n 0 9.1n {vdd} 12.2n {vdd} 12.3n 0 13n 0 13.1n {vdd} 16.3n {vdd} 16.4n 0)
rclk clks clk 50

* DATA
* d moves against the stored value in every window.
vd ds 0 pwl(0 {vdd} 2.5n {vdd} 2.6n 0 6.5n 0 6.6n {vdd} 9.6n {vdd} 9.7n 0 13.7n 0 13.8n {vdd})
rd ds d 50

xdut d clk q vdd 0 tspc_dff
xnext q clk qnext vdd 0 tspc_dff

.control
set num_threads=1
tran 10p 17n 0 10p

* HOLD WINDOWS
* A failed measure keeps the value -999 set here.
let qlow_a = -999
let qhigh_b = -999
let qlow_c = -999
let qhigh_d = -999
let chigh_a = -999
let clow_b = -999
let blow_c = -999
let cstart_a = -999
let cstart_b = -999
let bstart_c = -999
meas tran vsupply max v(vdd)
meas tran qlow_a min v(q) from=2.2n to=5n
meas tran qhigh_b max v(q) from=6.2n to=9n
meas tran qlow_c min v(q) from=9.6n to=12.2n
meas tran qhigh_d max v(q) from=13.6n to=16.3n

* DYNAMIC NODES
* The floating node is compared with its own value once the edge has settled, because the
* output stage kicks it by about 0.2 V through its gate overlap at the edge itself.
meas tran cstart_a find v(xdut.c) at=2.2n
meas tran cstart_b find v(xdut.c) at=6.2n
meas tran bstart_c find v(xdut.b) at=9.6n
meas tran chigh_a max v(xdut.c) from=2.2n to=5n
meas tran clow_b min v(xdut.c) from=6.2n to=9n
meas tran blow_c min v(xdut.b) from=9.6n to=12.2n
if qlow_a < -900 or qhigh_b < -900 or qlow_c < -900 or qhigh_d < -900 or chigh_a < -900 or clow_b < -900 or blow_c < -900 or cstart_a < -900 or cstart_b < -900 or bstart_c < -900
  echo "error: hold measurement failed"
  quit 1
end

* The output must stay within 0.1 vdd of its rail and the floating node within 0.1 vdd of
* its settled value.
let droop = max(max(vsupply - qlow_a, qhigh_b), max(vsupply - qlow_c, qhigh_d))
let node_droop = max(max(chigh_a - cstart_a, cstart_b - clow_b), bstart_c - blow_c)
let ok = 0
if droop < 0.1*vsupply and node_droop < 0.1*vsupply
  let ok = 1
end
let droop_mv = 1000*droop
let node_droop_mv = 1000*node_droop
echo "tspc_hold_ok = $&ok"
echo "tspc_hold_droop_mv = $&droop_mv"
echo "tspc_node_droop_mv = $&node_droop_mv"
.endc
.end
