.subckt rx_term inp inn vss

* TERMINATION
* Four 200 ohm segments per side, because one 50 ohm res_high_po would be mostly resistor head
xrp1 inp ct vss sky130_fd_pr__res_high_po w=5.73 l=2.22
xrp2 inp ct vss sky130_fd_pr__res_high_po w=5.73 l=2.22
xrp3 inp ct vss sky130_fd_pr__res_high_po w=5.73 l=2.22
xrp4 inp ct vss sky130_fd_pr__res_high_po w=5.73 l=2.22
xrn1 inn ct vss sky130_fd_pr__res_high_po w=5.73 l=2.22
xrn2 inn ct vss sky130_fd_pr__res_high_po w=5.73 l=2.22
xrn3 inn ct vss sky130_fd_pr__res_high_po w=5.73 l=2.22
xrn4 inn ct vss sky130_fd_pr__res_high_po w=5.73 l=2.22

* CENTRE TAP
* 2 pF, no DC path, so the transmitter sets the common mode
xct ct vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
.ends rx_term
