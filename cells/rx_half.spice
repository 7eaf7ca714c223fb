.subckt rx_half inp inn clk ckd ld tap4 tap3 tap2 tap1 tap0
+ c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0
+ c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+ c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ c3_7 c3_6 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0
+ ib_sum ib_tap0 ib_tap1 ib_tap2 ib_thr0 ib_thr1 ib_thr2 ib_thr3
+ sump sumn is0 is1 is2 xp xn xis0 xis1 xis2
+ d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vdd vss

* SUMMER AND ITS TAP CURRENTS
xsum inp inn sump sumn tap4 tap3 tap2 tap1 tap0 is0 is1 is2 ib_sum ib_tap0 ib_tap1 ib_tap2 vdd vss summer_tap

* DATA SLICERS
* Their tap switches steer the other half's tap currents into the other half's summer.
xbank sump sumn clk c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ ib_thr0 ib_thr1 ib_thr2 t0 t1 t2 xp xn xis0 xis1 xis2 vdd vss slicer_bank

* ERROR SLICER
xdac3 c3_7 c3_6 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0 thp3 thn3 ib_thr3 vdd vss thr_dac
xsa3 sump sumn thp3 thn3 clk outp3 outn3 vdd vss strongarm
xlatch3 outn3 outp3 q3 qb3 err vdd vss sr_latch

* LEVEL INDEX
xlevel t0 t1 t2 b1 b0 vdd vss therm2bin

* DESERIALISER
* Symbol k of a word (k = 0 oldest) is on d(3k+2) and d(3k+1) as its level index, and d(3k) as its error bit.
xdm1 b1 ckd ld d2 d5 d8 d11 vdd vss demux4
xdm0 b0 ckd ld d1 d4 d7 d10 vdd vss demux4
xdme err ckd ld d0 d3 d6 d9 vdd vss demux4

* WIRES
cw_b1 b1 vss 5f $ wire estimate
cw_b0 b0 vss 5f $ wire estimate
cw_err err vss 5f $ wire estimate
.ends
