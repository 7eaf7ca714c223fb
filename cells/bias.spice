.subckt bias iref ib_ctle ib_sume ib_sumo ib_tape0 ib_tape1 ib_tape2 ib_tapo0 ib_tapo1 ib_tapo2 ib_thre0 ib_thre1
+ ib_thre2 ib_thre3 ib_thro0 ib_thro1 ib_thro2 ib_thro3 vdd vss

* REFERENCE INPUT
xmnref iref iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA/um at 50 uA, gm/ID 9, tables/gmid_nfet_01v8_tt.csv
xmnpb pbias iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:10 copy, 5 uA
xmppb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.5 uA/um, near weak inversion, so the tail copy saturates at low Vsd

* SUPPLY DIVIDER
* One sixth of vdd from six equal units, so the reference tracks vdd exactly and no device sits in the ratio.
xrdiv1 vdd div1 vss sky130_fd_pr__res_high_po w=0.69 l=40 $ 15 uA divider
xrdiv2 div1 div2 vss sky130_fd_pr__res_high_po w=0.69 l=40
xrdiv3 div2 div3 vss sky130_fd_pr__res_high_po w=0.69 l=40
xrdiv4 div3 div4 vss sky130_fd_pr__res_high_po w=0.69 l=40
xrdiv5 div4 vref vss sky130_fd_pr__res_high_po w=0.69 l=40
xrdiv6 vref vss vss sky130_fd_pr__res_high_po w=0.69 l=40
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, corner near 20 MHz

* ERROR AMPLIFIER
* PMOS pair because vref and fb sit near 0.3 V. The pair wells are tied to the tail, which raises the Vsd of the tail copy at ss_cold from 0.21 V to 0.27 V.
xmptail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA tail
xmpinp mirror vref tail tail sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.25 uA/um, gm/ID 12 at the operating point, tables/gmid_pfet_01v8_tt.csv
xmpinn ngate fb tail tail sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnld1 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.25 uA/um, gm/ID 16, tables/gmid_nfet_01v8_tt.csv
xmnld2 ngate mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccomp ngate vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ dominant pole, loop unity gain near 8 MHz

* CURRENT SETTING
* The loop holds fb at vref, so the core current is vdd/6 over seven poly units. Units of w=2 follow the corner spread of the
* wide summer loads within 0.5 %, and l=11.75 puts the 10 uA unit on nominal at tt.
* There is no zero-current state. While fb is below vref the pair steers the whole tail current into ngate, so the follower
* turns on as soon as vdd and iref are up.
xmnfol pgate ngate fb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt for headroom above fb, 2 uA/um, gm/ID 17, tables/gmid_nfet_01v8_lvt_tt.csv
xrcore1 fb core1 vss sky130_fd_pr__res_high_po w=2 l=11.75
xrcore2 core1 core2 vss sky130_fd_pr__res_high_po w=2 l=11.75
xrcore3 core2 core3 vss sky130_fd_pr__res_high_po w=2 l=11.75
xrcore4 core3 core4 vss sky130_fd_pr__res_high_po w=2 l=11.75
xrcore5 core4 core5 vss sky130_fd_pr__res_high_po w=2 l=11.75
xrcore6 core5 core6 vss sky130_fd_pr__res_high_po w=2 l=11.75
xrcore7 core6 vss vss sky130_fd_pr__res_high_po w=2 l=11.75

* PMOS MIRROR MASTER
* Every mirror device is the same 10 uA unit (w=20 l=1, 0.5 uA/um, gm/ID 13, tables/gmid_pfet_01v8_tt.csv) so that ratios do not depend on model bins.
xmpm0 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpm1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* CTLE OUTPUT
xmpctle0 ib_ctle pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpctle1 ib_ctle pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpctle2 ib_ctle pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpctle3 ib_ctle pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpctle4 ib_ctle pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* SUMMER OUTPUTS
xmpsume0 ib_sume pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpsume1 ib_sume pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpsumo0 ib_sumo pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpsumo1 ib_sumo pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* TAP DAC OUTPUTS
xmptape0 ib_tape0 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmptape1 ib_tape1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmptape2 ib_tape2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmptapo0 ib_tapo0 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmptapo1 ib_tapo1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmptapo2 ib_tapo2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* THRESHOLD DAC OUTPUTS
xmpthre0 ib_thre0 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpthre1 ib_thre1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpthre2 ib_thre2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpthre3 ib_thre3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpthro0 ib_thro0 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpthro1 ib_thro1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpthro2 ib_thro2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpthro3 ib_thro3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends bias
