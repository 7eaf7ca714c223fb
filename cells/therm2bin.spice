.subckt therm2bin t0 t1 t2 b1 b0 vdd vss

* LEVEL BIT
xm1 t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit inverter, tables/inv_delay_ss_cold.csv
xm2 t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit inverter
xm3 b1 t1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit inverter, one flop input
xm4 b1 t1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit inverter

* PARITY BIT
* For a thermometer code b0 = (t0 and not t1) or t2, one AOI21 and an inverter.
xm5 nb0 t0 m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, twice the unit
xm6 m t1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xm5
xm7 nb0 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xm8 p t2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, twice the unit
xm9 nb0 t0 p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xm8
xm10 nb0 t1b p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xm8
xm11 b0 nb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit inverter, one flop input
xm12 b0 nb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit inverter

* WIRES
cw_t1b t1b vss 1f $ wire estimate
cw_nb0 nb0 vss 1f $ wire estimate
cw_b1 b1 vss 3f $ wire estimate, to demux4
cw_b0 b0 vss 3f $ wire estimate, to demux4
.ends
