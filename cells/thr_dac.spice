.subckt thr_dac d7 d6 d5 d4 d3 d2 d1 d0 thp thn ib vdd vss

* BIAS MIRROR
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 16 units of 0.625 uA from the 10 uA reference

* CURRENT CELLS
* Binary weights of 0.625 uA units, L=4 for matching across the code 0 carry.
xmc0 cell0 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc1 cell1 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc2 cell2 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc3 cell3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc4 cell4 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5 cell5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=32 mult=32 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc6 cell6 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=64 mult=64 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc7 cell7 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=128 mult=128 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmch cellh ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit, centres code 0

* STEERING
* Bits 0 to 6 steer into thn when set and the sign bit into thp, so v(thp)-v(thn) is code*2*I*R.
xms0a thn d0 cell0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms0b thp db0 cell0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1a thn d1 cell1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1b thp db1 cell1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2a thn d2 cell2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2b thp db2 cell2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms3a thn d3 cell3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms3b thp db3 cell3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms4a thn d4 cell4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms4b thp db4 cell4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms5a thn d5 cell5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms5b thp db5 cell5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms6a thn d6 cell6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms6b thp db6 cell6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms7a thp d7 cell7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms7b thn db7 cell7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsh thp vdd cellh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CODE INVERTERS
xmi0n db0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi0p db0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi1n db1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi1p db1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi2n db2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi2p db2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi3n db3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi3p db3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi4n db4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi4p db4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi5n db5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi5p db5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi6n db6 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi6p db6 d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi7n db7 d7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi7p db7 d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LOADS
xrp thp cm vss sky130_fd_pr__res_high_po w=0.69 l=5.1 $ 2.9 kohm with heads, LSB 3.65 mV at 0.625 uA
xrn thn cm vss sky130_fd_pr__res_high_po w=0.69 l=5.1
xrc cm vdd vss sky130_fd_pr__res_high_po w=0.69 l=1.75 $ drops the common mode to about 1.35 V at tt

* KICKBACK DECOUPLING
xcp thp vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF
xcn thn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends
