.subckt latrel_lane vdd vss rxp rxn ck0 ck180 iref cal boost1 boost0 lfeq1 lfeq0 term2 term1 term0
+ tap_e4 tap_e3 tap_e2 tap_e1 tap_e0 tap_o4 tap_o3 tap_o2 tap_o1 tap_o0
+ thr_e0_7 thr_e0_6 thr_e0_5 thr_e0_4 thr_e0_3 thr_e0_2 thr_e0_1 thr_e0_0
+ thr_e1_7 thr_e1_6 thr_e1_5 thr_e1_4 thr_e1_3 thr_e1_2 thr_e1_1 thr_e1_0
+ thr_e2_7 thr_e2_6 thr_e2_5 thr_e2_4 thr_e2_3 thr_e2_2 thr_e2_1 thr_e2_0
+ thr_e3_7 thr_e3_6 thr_e3_5 thr_e3_4 thr_e3_3 thr_e3_2 thr_e3_1 thr_e3_0
+ thr_o0_7 thr_o0_6 thr_o0_5 thr_o0_4 thr_o0_3 thr_o0_2 thr_o0_1 thr_o0_0
+ thr_o1_7 thr_o1_6 thr_o1_5 thr_o1_4 thr_o1_3 thr_o1_2 thr_o1_1 thr_o1_0
+ thr_o2_7 thr_o2_6 thr_o2_5 thr_o2_4 thr_o2_3 thr_o2_2 thr_o2_1 thr_o2_0
+ thr_o3_7 thr_o3_6 thr_o3_5 thr_o3_4 thr_o3_3 thr_o3_2 thr_o3_1 thr_o3_0
+ div_rst_n
+ dout_e11 dout_e10 dout_e9 dout_e8 dout_e7 dout_e6 dout_e5 dout_e4 dout_e3 dout_e2 dout_e1 dout_e0
+ dout_o11 dout_o10 dout_o9 dout_o8 dout_o7 dout_o6 dout_o5 dout_o4 dout_o3 dout_o2 dout_o1 dout_o0
+ clk156

* Supplies come first. With more than 100 ports, ngspice 45 connects a port named like a .param
* (vdd) to the wrong net when it stands past the hundredth place.

* LINE
xpadp rxp vdd vss rx_pad
xpadn rxn vdd vss rx_pad
xterm rxp rxn term2 term1 term0 vdd vss rx_term

* CTLE
xctle rxp rxn ctle_p ctle_n cal boost1 boost0 lfeq1 lfeq0 ib_ctle vdd vss ctle
cw_ctle_p ctle_p vss 30f $ wire estimate, route to both summers
cw_ctle_n ctle_n vss 30f $ wire estimate, route to both summers

* BIAS
xbias iref ib_ctle ib_sume ib_sumo ib_tape0 ib_tape1 ib_tape2 ib_tapo0 ib_tapo1 ib_tapo2
+ ib_thre0 ib_thre1 ib_thre2 ib_thre3 ib_thro0 ib_thro1 ib_thro2 ib_thro3 vdd vss bias

* CLOCKS
xclock ck0 ck180 cke cko cked ckod vdd vss clkbuf
xdivide cked ckod div_rst_n clk156 ld_e ld_o vdd vss clkdiv4

* EVEN HALF
xe ctle_p ctle_n cke cked ld_e tap_e4 tap_e3 tap_e2 tap_e1 tap_e0
+ thr_e0_7 thr_e0_6 thr_e0_5 thr_e0_4 thr_e0_3 thr_e0_2 thr_e0_1 thr_e0_0
+ thr_e1_7 thr_e1_6 thr_e1_5 thr_e1_4 thr_e1_3 thr_e1_2 thr_e1_1 thr_e1_0
+ thr_e2_7 thr_e2_6 thr_e2_5 thr_e2_4 thr_e2_3 thr_e2_2 thr_e2_1 thr_e2_0
+ thr_e3_7 thr_e3_6 thr_e3_5 thr_e3_4 thr_e3_3 thr_e3_2 thr_e3_1 thr_e3_0
+ ib_sume ib_tape0 ib_tape1 ib_tape2 ib_thre0 ib_thre1 ib_thre2 ib_thre3
+ sume_p sume_n ise0 ise1 ise2 sumo_p sumo_n iso0 iso1 iso2
+ dout_e11 dout_e10 dout_e9 dout_e8 dout_e7 dout_e6 dout_e5 dout_e4 dout_e3 dout_e2 dout_e1 dout_e0 vdd vss rx_half

* ODD HALF
xo ctle_p ctle_n cko ckod ld_o tap_o4 tap_o3 tap_o2 tap_o1 tap_o0
+ thr_o0_7 thr_o0_6 thr_o0_5 thr_o0_4 thr_o0_3 thr_o0_2 thr_o0_1 thr_o0_0
+ thr_o1_7 thr_o1_6 thr_o1_5 thr_o1_4 thr_o1_3 thr_o1_2 thr_o1_1 thr_o1_0
+ thr_o2_7 thr_o2_6 thr_o2_5 thr_o2_4 thr_o2_3 thr_o2_2 thr_o2_1 thr_o2_0
+ thr_o3_7 thr_o3_6 thr_o3_5 thr_o3_4 thr_o3_3 thr_o3_2 thr_o3_1 thr_o3_0
+ ib_sumo ib_tapo0 ib_tapo1 ib_tapo2 ib_thro0 ib_thro1 ib_thro2 ib_thro3
+ sumo_p sumo_n iso0 iso1 iso2 sume_p sume_n ise0 ise1 ise2
+ dout_o11 dout_o10 dout_o9 dout_o8 dout_o7 dout_o6 dout_o5 dout_o4 dout_o3 dout_o2 dout_o1 dout_o0 vdd vss rx_half
.ends
