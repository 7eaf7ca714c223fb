.subckt clkbuf ck0 ck180 cke cko cked ckod vdd vss

* PHASE 0 INPUT
xm1 ck0b ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 2.4x the nfet, tables/inv_delay_ss_cold.csv
xm2 ck0b ck0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout near 3 into the digital driver and the delay inverter

* PHASE 0 SLICER CLOCK
* Two more inverters put cke about 100 ps behind cked. The first demux4 stage then samples
* earlier in the latch window, which is long on setup and short on hold at fast corners.
xm3 ck0d1 ck0b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ unit ratio, light load on ck0b
xm4 ck0d1 ck0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit ratio, light load on ck0b
xm5 ck0d2 ck0d1 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ fanout near 3, tables/inv_delay_tt.csv
xm6 ck0d2 ck0d1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout near 3
xm7 cke ck0d2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.3x the nfet, the rising edge sets the 60 ps limit at ss_cold
xm8 cke ck0d2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout near 3 into the slicer clocks

* PHASE 0 DIGITAL CLOCK
xm9 cked ck0b vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ digital load is about 100 fF
xm10 cked ck0b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ digital load is about 100 fF

* PHASE 180 INPUT
xm11 ck180b ck180 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ mirror of phase 0
xm12 ck180b ck180 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of phase 0

* PHASE 180 SLICER CLOCK
xm13 ck180d1 ck180b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ mirror of phase 0
xm14 ck180d1 ck180b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of phase 0
xm15 ck180d2 ck180d1 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ mirror of phase 0
xm16 ck180d2 ck180d1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of phase 0
xm17 cko ck180d2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ mirror of phase 0
xm18 cko ck180d2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror of phase 0

* PHASE 180 DIGITAL CLOCK
xm19 ckod ck180b vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ mirror of phase 0
xm20 ckod ck180b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror of phase 0

* WIRES
cw_ck0b ck0b vss 5f $ wire estimate
cw_ck180b ck180b vss 5f $ wire estimate
cw_ck0d2 ck0d2 vss 2f $ wire estimate
cw_ck180d2 ck180d2 vss 2f $ wire estimate
cw_cke cke vss 20f $ wire estimate, route to four slicers
cw_cko cko vss 20f $ wire estimate, route to four slicers
cw_cked cked vss 30f $ wire estimate, route along three demux4
cw_ckod ckod vss 30f $ wire estimate, route along three demux4
.ends
