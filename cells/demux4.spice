.subckt demux4 d ck ld q0 q1 q2 q3 vdd vss

* SHIFT REGISTER
* Clocked by the half's digital clock, so each stage takes the latch output at the next
* sampling edge while the latch still holds the previous decision.
xs0 d ck s0 vdd vss tspc_dff
xs1 s0 ck s1 vdd vss tspc_dff
xs2 s1 ck s2 vdd vss tspc_dff
xs3 s2 ck s3 vdd vss tspc_dff

* OUTPUT REGISTER
xo0 s3 ld q0 vdd vss tspc_dff
xo1 s2 ld q1 vdd vss tspc_dff
xo2 s1 ld q2 vdd vss tspc_dff
xo3 s0 ld q3 vdd vss tspc_dff

* WIRES
cw_s0 s0 vss 2f $ wire estimate
cw_s1 s1 vss 2f $ wire estimate
cw_s2 s2 vss 2f $ wire estimate
cw_s3 s3 vss 2f $ wire estimate
.ends
