.subckt rx_term inp inn term2 term1 term0 vdd vss

* The trim bits drive the switch gates directly, so vdd carries no device here. A bit at 1 turns its
* switch off and takes its segment out, so the resistance rises with the code. Reset code 4 gives
* about 100 ohm at tt.

* FIXED SEGMENTS
* Every resistor is the same 237 ohm unit, so heads, body and temperature track between code steps
xrp1 inp ct vss sky130_fd_pr__res_high_po w=5.73 l=2.9 $ four units, 59 ohm a side, the resistance at code 7
xrp2 inp ct vss sky130_fd_pr__res_high_po w=5.73 l=2.9
xrp3 inp ct vss sky130_fd_pr__res_high_po w=5.73 l=2.9
xrp4 inp ct vss sky130_fd_pr__res_high_po w=5.73 l=2.9
xrn1 inn ct vss sky130_fd_pr__res_high_po w=5.73 l=2.9
xrn2 inn ct vss sky130_fd_pr__res_high_po w=5.73 l=2.9
xrn3 inn ct vss sky130_fd_pr__res_high_po w=5.73 l=2.9
xrn4 inn ct vss sky130_fd_pr__res_high_po w=5.73 l=2.9

* TRIM SEGMENTS
* The switches sit at the centre-tap end, where there is no differential swing, and their well is the
* centre tap. A switch on the line side would see 1.06 to 1.59 V and cut off with the data.
xrp5 inp bp2 vss sky130_fd_pr__res_high_po w=5.73 l=2.9 $ term2, one unit, 4/16 of the fixed conductance
xsp2 bp2 term2 ct ct sky130_fd_pr__pfet_01v8_lvt w=480 l=0.35 nf=48 ad=69.6 as=72.5 pd=493.92 ps=514.5 $ 13 ohm, 5 % of its unit at 1.25 V and ss_cold; lvt for 1.25 V of gate drive
xrp6 inp mp1 vss sky130_fd_pr__res_high_po w=5.73 l=2.9 $ term1, two units in series
xrp7 mp1 bp1 vss sky130_fd_pr__res_high_po w=5.73 l=2.9
xsp1 bp1 term1 ct ct sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54 $ half width, same share of its segment
xrp8 inp mp0a vss sky130_fd_pr__res_high_po w=5.73 l=2.9 $ term0, four units in series
xrp9 mp0a mp0b vss sky130_fd_pr__res_high_po w=5.73 l=2.9
xrp10 mp0b mp0c vss sky130_fd_pr__res_high_po w=5.73 l=2.9
xrp11 mp0c bp0 vss sky130_fd_pr__res_high_po w=5.73 l=2.9
xsp0 bp0 term0 ct ct sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ quarter width
xrn5 inn bn2 vss sky130_fd_pr__res_high_po w=5.73 l=2.9
xsn2 bn2 term2 ct ct sky130_fd_pr__pfet_01v8_lvt w=480 l=0.35 nf=48 ad=69.6 as=72.5 pd=493.92 ps=514.5
xrn6 inn mn1 vss sky130_fd_pr__res_high_po w=5.73 l=2.9
xrn7 mn1 bn1 vss sky130_fd_pr__res_high_po w=5.73 l=2.9
xsn1 bn1 term1 ct ct sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
xrn8 inn mn0a vss sky130_fd_pr__res_high_po w=5.73 l=2.9
xrn9 mn0a mn0b vss sky130_fd_pr__res_high_po w=5.73 l=2.9
xrn10 mn0b mn0c vss sky130_fd_pr__res_high_po w=5.73 l=2.9
xrn11 mn0c bn0 vss sky130_fd_pr__res_high_po w=5.73 l=2.9
xsn0 bn0 term0 ct ct sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06

* CENTRE TAP
* 2 pF, no DC path, so the transmitter sets the common mode
xct ct vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
.ends rx_term
