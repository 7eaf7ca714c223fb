.subckt clkdiv4 cked ckod rst_n clk156 ld_e ld_o vdd vss

* RESET GATE
* The reset is synchronous, so both clocks must run while rst_n is low.
xm1 rstb rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit inverter, tables/inv_delay_ss_cold.csv
xm2 rstb rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit inverter
xm3 n1 f2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, twice the unit
xm4 next rstb n1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xm3
xm5 next f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xm6 next rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit

* JOHNSON COUNTER
xf1 next ckod f1 vdd vss tspc_dff
xf2 f1 ckod f2 vdd vss tspc_dff

* ODD LOAD RETIMING
* f2 is taken again on the ck0 phase, so ld_o rises one UI after ld_e and halfway between two odd shift
* edges. Each odd symbol of a word then follows the even symbol of the same index on the line.
xf3 f2 cked f3 vdd vss tspc_dff

* LOAD DRIVERS
xm7 f2b f2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ fanout near 3 into the driver
xm8 f2b f2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout near 3 into the driver
xm9 ld_e f2b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ twelve flop clocks and wire, about 100 fF
xm10 ld_e f2b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twelve flop clocks and wire
xm11 f3b f3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ mirror of the even driver
xm12 f3b f3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the even driver
xm13 ld_o f3b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ mirror of the even driver
xm14 ld_o f3b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of the even driver

* WORD CLOCK
* clk156 is the complement of ld_e, the earlier load, so dout_e changes just after its falling edge and dout_o
* one UI later.
xm15 clk156 ld_e vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 50 fF of route to the logic
xm16 clk156 ld_e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 50 fF of route to the logic

* WIRES
cw_next next vss 1f $ wire estimate
cw_f1 f1 vss 3f $ wire estimate
cw_f2b f2b vss 2f $ wire estimate
cw_f3b f3b vss 2f $ wire estimate
cw_ld_e ld_e vss 30f $ wire estimate, route along three demux4
cw_ld_o ld_o vss 30f $ wire estimate, route along three demux4
.ends
