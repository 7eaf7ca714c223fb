* Ideal stand-ins for the front end cells, used to check the CTLE bench's measurements
.param ideal_cubic=0 ideal_cubic_slope=0 ideal_cm_slope=0
.param ideal_leak=0.01 ideal_offset=0 ideal_cal_di=40u ideal_bias=1
.param ideal_lfeq_step=0.06 ideal_switch_cm=0

.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
r1 r0 r1 20k
.ends

* Level 1 device with vdsat exactly 0.2 V at the tail gate bias below
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_01v8 d g s b idealn w=10u l=1u
.model idealn nmos level=1 vto=0.5 kp=200u gamma=0 lambda=0
.ends

* Level 1 switch device, 500 ohm with 1.3 V of gate drive
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_01v8_lvt d g s b ideallvt w=10u l=1u
.model ideallvt nmos level=1 vto=0.3 kp=200u gamma=0 lambda=0
.ends

.subckt rx_pad pad vdd vss
c1 pad vss 200f
.ends

.subckt rx_term inp inn term2 term1 term0 vdd vss
rp inp ct 50
rn inn ct 50
c1 ct vss 2p
.ends

* 250 ohm loads, 2 mA a side for 50 uA into ib, and a differential transconductance of 2 mS (0.5 V/V).
* The boost pins add k times a high-pass term with its corner at 625 MHz, k = 2 boost1 + boost0,
* so the peaking is 20 log10 |1 + k (1 + j)/2|. The lfeq pins take away m times ideal_lfeq_step of a
* low-pass term with its corner at 95 MHz, m = 2 lfeq1 + lfeq0. The bypass switches sit at 0.5 V plus
* ideal_switch_cm times the input common mode's offset from 1.3 V.
.subckt ctle inp inn outp outn cal boost1 boost0 lfeq1 lfeq0 ib vdd vss
rib ib vss 10k
rlp vdd outp 250
rln vdd outn 250
ex x vss inp inn 1
ch x h 1p
rh h vss {1/(2*3.14159265358979*625e6*1p)}
rl x l {1/(2*3.14159265358979*95e6*1p)}
cl l vss 1p
bp outp vss i = 4m*v(ib) + (v(cal) > 0.9 ? {ideal_cal_di}*2*v(ib) : 0) - 1m*(v(cal) > 0.9 ?
+ {ideal_leak}*(v(inp,inn) + {ideal_offset}) : v(inp,inn) + (2*v(boost1) + v(boost0))/v(vdd)*v(h)
+ - {ideal_lfeq_step}*(2*v(lfeq1) + v(lfeq0))/v(vdd)*v(l)
+ - ({ideal_cubic} + {ideal_cubic_slope}*((v(inp) + v(inn))/2 - 1.3))*v(inp,inn)*v(inp,inn)*v(inp,inn))
bn outn vss i = 4m*v(ib) + (v(cal) > 0.9 ? {ideal_cal_di}*2*v(ib) : 0) + 1m*(v(cal) > 0.9 ?
+ {ideal_leak}*(v(inp,inn) + {ideal_offset}) : v(inp,inn) + (2*v(boost1) + v(boost0))/v(vdd)*v(h)
+ - {ideal_lfeq_step}*(2*v(lfeq1) + v(lfeq0))/v(vdd)*v(l)
+ - ({ideal_cubic} + {ideal_cubic_slope}*((v(inp) + v(inn))/2 - 1.3))*v(inp,inn)*v(inp,inn)*v(inp,inn))
vgate gt vss 0.7
xmtp drainp gt vss vss sky130_fd_pr__nfet_01v8
xmtn drainn gt vss vss sky130_fd_pr__nfet_01v8
esp sp vss vol = '0.45 + 0.2*v(inp,inn) + {ideal_cm_slope}*((v(inp) + v(inn))/2 - 1.3)'
esn sn vss vol = '0.45 - 0.2*v(inp,inn) + {ideal_cm_slope}*((v(inp) + v(inn))/2 - 1.3)'
vdp sp drainp 0
vdn sn drainn 0
ela la vss vol = '0.5 + {ideal_switch_cm}*((v(inp) + v(inn))/2 - 1.3)'
xs1 la vdd lb vss sky130_fd_pr__nfet_01v8_lvt
xs2 lc vdd lb vss sky130_fd_pr__nfet_01v8_lvt
.ends

.subckt summer inp inn outp outn ib vdd vss
rib ib vss 10k
rlp vdd outp 400
rln vdd outn 400
.ends

* TAP CURRENTS OFF
.subckt tap_dac b4 b3 b2 b1 b0 iout icomp ib vdd vss
rib ib vss 10k
rout iout vss 1meg
rcomp icomp vss 1meg
.ends

.subckt tap_switch q qb dp dn is vss
.ends

* BIAS
* Copies of iref, scaled by ideal_bias: one for the CTLE, 0.4 for each summer and 0.2 for each DAC,
* as the cell gives them at tt.
.subckt bias iref ib_ctle ib_sume ib_sumo ib_tape0 ib_tape1 ib_tape2 ib_tapo0 ib_tapo1 ib_tapo2 ib_thre0 ib_thre1
+ ib_thre2 ib_thre3 ib_thro0 ib_thro1 ib_thro2 ib_thro3 vdd vss
vsense iref ref 0
rref ref vss 10k
fctle vdd ib_ctle vsense {ideal_bias}
fsume vdd ib_sume vsense {0.4*ideal_bias}
fsumo vdd ib_sumo vsense {0.4*ideal_bias}
ftape0 vdd ib_tape0 vsense {0.2*ideal_bias}
ftape1 vdd ib_tape1 vsense {0.2*ideal_bias}
ftape2 vdd ib_tape2 vsense {0.2*ideal_bias}
ftapo0 vdd ib_tapo0 vsense {0.2*ideal_bias}
ftapo1 vdd ib_tapo1 vsense {0.2*ideal_bias}
ftapo2 vdd ib_tapo2 vsense {0.2*ideal_bias}
fthre0 vdd ib_thre0 vsense {0.2*ideal_bias}
fthre1 vdd ib_thre1 vsense {0.2*ideal_bias}
fthre2 vdd ib_thre2 vsense {0.2*ideal_bias}
fthre3 vdd ib_thre3 vsense {0.2*ideal_bias}
fthro0 vdd ib_thro0 vsense {0.2*ideal_bias}
fthro1 vdd ib_thro1 vsense {0.2*ideal_bias}
fthro2 vdd ib_thro2 vsense {0.2*ideal_bias}
fthro3 vdd ib_thro3 vsense {0.2*ideal_bias}
.ends
