.subckt ctle inp inn outp outn cal boost1 boost0 lfeq1 lfeq0 ib vdd vss

* LOADS
xrlp1 vdd outp vss sky130_fd_pr__res_high_po w=2 l=1.42 $ 2 x 430 ohm, 0.44 V drop at 2 mA puts the output near 1.36 V at tt
xrlp2 vdd outp vss sky130_fd_pr__res_high_po w=2 l=1.42
xrln1 vdd outn vss sky130_fd_pr__res_high_po w=2 l=1.42
xrln2 vdd outn vss sky130_fd_pr__res_high_po w=2 l=1.42

* INPUT PAIR
xmip outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ gm/ID 10.5 at 12 uA/um, tables/gmid_nfet_01v8_lvt_tt.csv
xmin outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22

* NEUTRALIZATION
xmnp outp inp outp vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ half width, so it matches the gate-drain overlap of the pair, which is all that reaches the outputs in cal mode
xmnn outn inn outn vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* DEGENERATION
* Rs is two mirrored halves so that both sources see a resistor head.
xrsp sp la vss sky130_fd_pr__res_high_po w=4 l=2.98 $ Rs 690 ohm sets the DC gain near -5.5 dB
xrsn sn lc vss sky130_fd_pr__res_high_po w=4 l=2.98
xcs0 sp sn sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1 $ boost 0 zero near 700 MHz

* LOW-FREQUENCY EQUALIZER
* Two binary sections in series between the Rs halves, each a resistor across a MIM capacitor with its
* zero near 95 MHz, so a section adds its resistance below the zero and nothing well above it. A section
* floats between the two sides, so its capacitor is a quarter of the MIM that the same zero would need from
* each side to vss. The lvt bypass switches sit at the source level and are on at setting 0.
xr1 la lb vss sky130_fd_pr__res_high_po w=5.73 l=0.85 m=2 $ 2 x 121 ohm in parallel, about 0.5 dB of DC gain
xc1 la lb sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3 m=16 $ 27.8 pF across 60.5 ohm, zero at 95 MHz at tt
xs1 la lfeq0b lb vss sky130_fd_pr__nfet_01v8_lvt w=800 l=0.15 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18 $ at most 2.7 ohm (ss_hot), so setting 0 adds under 1 % to Rs
xr2 lb lc vss sky130_fd_pr__res_high_po w=5.73 l=0.85 $ 121 ohm, twice the first section
xc2 lb lc sky130_fd_pr__cap_mim_m3_2 w=29.3 l=29.3 m=8 $ 13.9 pF for the same zero, placed over xc1 as m3_2 so it takes no extra area
xs2 lc lfeq1b lb vss sky130_fd_pr__nfet_01v8_lvt w=800 l=0.15 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18 $ same as xs1, drains outward so la and lc load alike

* LFEQ INVERTERS
xl0n lfeq0b lfeq0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl0p lfeq0b lfeq0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1n lfeq1b lfeq1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1p lfeq1b lfeq1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BOOST SEGMENTS
* These capacitors are switched to vss, because a switch between the sources (0.6 to 1.05 V) is nearly
* off at ss_cold. Each side carries twice the capacitance that it adds between the sources.
xc1p sp c1p sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ 0.5 pF per side
xc1n sn c1n sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xs1p c1p boost0 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ on resistance well below the segment reactance at 625 MHz
xs1n c1n boost0 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xc2p sp c2p sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3 $ 1.3 pF per side
xc2n sn c2n sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3
xs2p c2p boost1 vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ on resistance well below the segment reactance at 625 MHz
xs2n c2n boost1 vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* TAILS
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA/um, gm/ID 9, tables/gmid_nfet_01v8_tt.csv
xmtp sp gmain vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ 40:1, 2 mA per side
xmtn sn gmain vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38

* CALIBRATION DUMP
* With cal high the tail current moves to these copies, so the loads keep their current and the input
* pair carries none. Its sources then float up to the outputs and only edge feedthrough remains.
xmdp outp vdd dsp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ holds the dump tails near 0.8 V
xmdn outn vdd dsn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmtdp dsp gdump vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ same as the tails
xmtdn dsn gdump vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38

* TAIL GATE STEERING
xgmn ib calb gmain vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, minimum size
xgmp ib cal gmain vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgmz gmain cal vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgdn ib cal gdump vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgdp ib calb gdump vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgdz gdump calb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT SHORT
xson outp cal outn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ only evens out the dump mismatch, the pair is already off
xsop outp calb outn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CAL INVERTER
xcin calb cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcip calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ctle
