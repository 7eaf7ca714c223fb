Latrel bias block testbench

.param tramp=2u

* SUPPLIES AND REFERENCE
* vdd and iref ramp together from zero for the start-up transient, and the operating point uses the dc values.
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vss vss 0 0
iiref 0 iref dc 50u pwl(0 0 {tramp} 50u)

* DEVICE UNDER TEST
xdut iref ib_ctle ib_sume ib_sumo ib_tape0 ib_tape1 ib_tape2 ib_tapo0 ib_tapo1 ib_tapo2
+ ib_thre0 ib_thre1 ib_thre2 ib_thre3 ib_thro0 ib_thro1 ib_thro2 ib_thro3 vdd vss bias

* CONSUMER LOADS
* Each output feeds a diode-connected nfet like the one at every consumer ib pin, through a 0 V ammeter.
vmctle ib_ctle ld_ctle 0
vmsume ib_sume ld_sume 0
vmsumo ib_sumo ld_sumo 0
vmtape0 ib_tape0 ld_tape0 0
vmtape1 ib_tape1 ld_tape1 0
vmtape2 ib_tape2 ld_tape2 0
vmtapo0 ib_tapo0 ld_tapo0 0
vmtapo1 ib_tapo1 ld_tapo1 0
vmtapo2 ib_tapo2 ld_tapo2 0
vmthre0 ib_thre0 ld_thre0 0
vmthre1 ib_thre1 ld_thre1 0
vmthre2 ib_thre2 ld_thre2 0
vmthre3 ib_thre3 ld_thre3 0
vmthro0 ib_thro0 ld_thro0 0
vmthro1 ib_thro1 ld_thro1 0
vmthro2 ib_thro2 ld_thro2 0
vmthro3 ib_thro3 ld_thro3 0
xlctle ld_ctle ld_ctle vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlsume ld_sume ld_sume vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlsumo ld_sumo ld_sumo vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xltape0 ld_tape0 ld_tape0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xltape1 ld_tape1 ld_tape1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xltape2 ld_tape2 ld_tape2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xltapo0 ld_tapo0 ld_tapo0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xltapo1 ld_tapo1 ld_tapo1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xltapo2 ld_tapo2 ld_tapo2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlthre0 ld_thre0 ld_thre0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlthre1 ld_thre1 ld_thre1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlthre2 ld_thre2 ld_thre2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlthre3 ld_thre3 ld_thre3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlthro0 ld_thro0 ld_thro0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlthro1 ld_thro1 ld_thro1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlthro2 ld_thro2 ld_thro2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlthro3 ld_thro3 ld_thro3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMPLIANCE COPY
* A second instance with its own supply and reference has its ctle and one threshold output forced by a swept source.
vddc vddc 0 {vdd}
iirefc 0 irefc 50u
xcomp irefc cp_ctle cp_sume cp_sumo cp_tape0 cp_tape1 cp_tape2 cp_tapo0 cp_tapo1 cp_tapo2
+ cp_thre0 cp_thre1 cp_thre2 cp_thre3 cp_thro0 cp_thro1 cp_thro2 cp_thro3 vddc vss bias
vforce force 0 0.9
vmcctle cp_ctle force 0
vmcthr cp_thre0 force 0
xlcsume cp_sume cp_sume vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcsumo cp_sumo cp_sumo vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlctape0 cp_tape0 cp_tape0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlctape1 cp_tape1 cp_tape1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlctape2 cp_tape2 cp_tape2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlctapo0 cp_tapo0 cp_tapo0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlctapo1 cp_tapo1 cp_tapo1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlctapo2 cp_tapo2 cp_tapo2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcthre1 cp_thre1 cp_thre1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcthre2 cp_thre2 cp_thre2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcthre3 cp_thre3 cp_thre3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcthro0 cp_thro0 cp_thro0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcthro1 cp_thro1 cp_thro1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcthro2 cp_thro2 cp_thro2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcthro3 cp_thro3 cp_thro3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TEST RESISTOR
vrtest rtest 0 1
xrtest rtest 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77

.control
set num_threads=1

* OPERATING POINT
op
let rtest = 1/abs(i(vrtest))
let ib_ctle_ua = i(vmctle) * 1e6
let ib_sum_ua = (i(vmsume) + i(vmsumo)) / 2 * 1e6
let ib_tap_ua = (i(vmtape0) + i(vmtape1) + i(vmtape2) + i(vmtapo0) + i(vmtapo1) + i(vmtapo2)) / 6 * 1e6
let ib_thr_ua = (i(vmthre0) + i(vmthre1) + i(vmthre2) + i(vmthre3) + i(vmthro0) + i(vmthro1) + i(vmthro2) + i(vmthro3)) / 8 * 1e6
let supply_ua = -i(vdd) * 1e6
let vref_v = v(xdut.vref)

* I*R ERROR
* The test resistor has the summer load geometry and measures 399.58 ohm at tt. The figure is the
* signed error of the output whose I*R is furthest from its tt nominal.
let scale = rtest / 399.58 * 1e6
let worst = (i(vmctle) * scale / 50 - 1) * 100
foreach name sume sumo
  let error = (i(vm$name) * scale / 20 - 1) * 100
  if abs(error) > abs(worst)
    let worst = error
  end
end
foreach name tape0 tape1 tape2 tapo0 tapo1 tapo2 thre0 thre1 thre2 thre3 thro0 thro1 thro2 thro3
  let error = (i(vm$name) * scale / 10 - 1) * 100
  if abs(error) > abs(worst)
    let worst = error
  end
end
let ir_error_pct = worst

echo "ib_ctle_ua = $&ib_ctle_ua"
echo "ib_sum_ua = $&ib_sum_ua"
echo "ib_tap_ua = $&ib_tap_ua"
echo "ib_thr_ua = $&ib_thr_ua"
echo "ir_error_pct = $&ir_error_pct"
echo "supply_ua = $&supply_ua"
echo "rtest_ohm = $&rtest"
echo "vref_v = $&vref_v"

* Operating-point currents kept as strings because later analyses open new plots.
set op_ctle = "$&ib_ctle_ua"
let op_value = i(vmsume) * 1e6
set op_sume = "$&op_value"
let op_value = i(vmtape0) * 1e6
set op_tape0 = "$&op_value"
let op_value = i(vmthro3) * 1e6
set op_thro3 = "$&op_value"

* OUTPUT COMPLIANCE
dc vforce 0.4 1.3 0.01
let spread_ctle = (maximum(i(vmcctle)) - minimum(i(vmcctle))) / mean(i(vmcctle)) * 100
let spread_thr = (maximum(i(vmcthr)) - minimum(i(vmcthr))) / mean(i(vmcthr)) * 100
let compliance_pct = spread_ctle
if spread_thr > spread_ctle
  let compliance_pct = spread_thr
end
echo "compliance_pct = $&compliance_pct"

* START-UP
tran 10n 6u
let st_ctle = -1
let st_sume = -1
let st_tape0 = -1
let st_thro3 = -1
meas tran st_ctle find i(vmctle) at=5.9u
meas tran st_sume find i(vmsume) at=5.9u
meas tran st_tape0 find i(vmtape0) at=5.9u
meas tran st_thro3 find i(vmthro3) at=5.9u
let startup_ok = 1
if abs(st_ctle * 1e6 / $op_ctle - 1) > 0.01
  let startup_ok = 0
end
if abs(st_sume * 1e6 / $op_sume - 1) > 0.01
  let startup_ok = 0
end
if abs(st_tape0 * 1e6 / $op_tape0 - 1) > 0.01
  let startup_ok = 0
end
if abs(st_thro3 * 1e6 / $op_thro3 - 1) > 0.01
  let startup_ok = 0
end
echo "startup_ok = $&startup_ok"
.endc

.end
