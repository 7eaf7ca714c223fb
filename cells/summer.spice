.subckt summer inp inn outp outn ib vdd vss

* LOADS
xrl1 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=5.77 $ 400 ohm at tt, ib tracks it so I*R holds over corners
xrl2 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=5.77

* INPUT PAIR
* The pair is crossed (inp drives outn) so that the summer does not invert.
xm1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ gm/ID 8 at 19 uA/um, tables/gmid_nfet_01v8_lvt_tt.csv
xm2 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* DEGENERATION
* Split tail, so the resistor carries no DC current and costs no headroom.
xrd sp sn vss sky130_fd_pr__res_high_po w=5.73 l=3.25 $ 257 ohm at tt with a 59 ohm head, 0.64 of a load at every corner, +2.56 dB at ss_cold, the highest corner

* TAIL MIRROR
xm3 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA/um, tables/gmid_nfet_01v8_ss_cold.csv
xm4 sp ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=38 $ 760 uA, saturated down to 0.33 V at ss_cold
xm5 sn ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=38

.ends summer
