.subckt slicer_bank inp inn clk c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 ib0 ib1 ib2 t0 t1 t2 dp dn is0 is1 is2 vdd vss

* SLICER 0 AT -2/3 DLEV
xdac0 c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 thp0 thn0 ib0 vdd vss thr_dac
xsa0 inp inn thp0 thn0 clk outp0 outn0 vdd vss strongarm
xlatch0 outn0 outp0 q0 qb0 t0 vdd vss sr_latch
xtap0 q0 qb0 dp dn is0 vss tap_switch

* SLICER 1 AT ZERO
xdac1 c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 thp1 thn1 ib1 vdd vss thr_dac
xsa1 inp inn thp1 thn1 clk outp1 outn1 vdd vss strongarm
xlatch1 outn1 outp1 q1 qb1 t1 vdd vss sr_latch
xtap1 q1 qb1 dp dn is1 vss tap_switch

* SLICER 2 AT +2/3 DLEV
xdac2 c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 thp2 thn2 ib2 vdd vss thr_dac
xsa2 inp inn thp2 thn2 clk outp2 outn2 vdd vss strongarm
xlatch2 outn2 outp2 q2 qb2 t2 vdd vss sr_latch
xtap2 q2 qb2 dp dn is2 vss tap_switch
.ends
