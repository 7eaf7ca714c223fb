.subckt tspc_dff d clk q vdd vss

* INPUT STAGE
* Transparent while clk is low, so a is the complement of d at the rising edge.
xm1 x d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair, about 2.3x the nfet each
xm2 a clk x vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as xm1
xm3 a d vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ pulls a low while clk is high too

* PRECHARGE STAGE
xm4 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, unit pfet, tables/inv_delay_ss_cold.csv
xm5 b a y vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ wide so b falls before the output stack glitches
xm6 y clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as xm5, clocked device next to the rail

* OUTPUT STAGE
* The clocked nfet sits at the rail so that the stack node follows c while clk is low and
* shares no charge with c at the rising edge.
xm7 c b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one-unit pull-up
xm8 c b z vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ narrow to limit the droop of c while b falls
xm9 z clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ same as xm8

* OUTPUT INVERTER
* Trip point set below mid-rail so that the short droop of c at a rising edge never reaches q.
xm10 q c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.5x the nfet, low trip point
xm11 q c vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives one flop input and wire

* WIRES
cw_c c vss 0.5f $ wire estimate
cw_q q vss 1f $ wire estimate
.ends
