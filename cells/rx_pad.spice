.subckt rx_pad pad vdd vss

* ESD
* The kit's _esd wrappers are used, because the bare pd2nw model, with its near-zero internal series
* resistance, stalls the transient at a few hundred mV of reverse bias.
xdp pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=26 perim=26
xdn vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=26 perim=26

* PAD
* Pad metal and bond pad, wire estimate. With the diodes it gives 200 fF at 1.3 V and tt.
cw_pad pad vss 138f
.ends rx_pad
