.include cells/demux4.spice
.include cells/clkdiv4.spice

.param tck=1n tstart={tck+50p} ddata=0.6n
.csparam tstart={tstart}

* SUPPLY AND RESET
vvdd vdd 0 {vdd}
vrst rst_ns 0 pwl(0 0 4.4n 0 4.5n {vdd})
rrst rst_ns rst_n 50

* CLOCKS
vck0 ck0s 0 pulse(0 {vdd} {tck} 100p 100p 700p 1.6n)
rck0 ck0s ck0 50
vck180 ck180s 0 pulse(0 {vdd} {tck+800p} 100p 100p 700p 1.6n)
rck180 ck180s ck180 50

xbuf ck0 ck180 cke cko cked ckod vdd 0 clkbuf
xdiv cked ckod rst_n clk156 ld_e ld_o vdd 0 clkdiv4

* SLICER CLOCK LOAD
* Four StrongARM clock inputs a phase, about 15 fF of gate each.
xle0 0 cke 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xle1 0 cke 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xle2 0 cke 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xle3 0 cke 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlo0 0 cko 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlo1 0 cko 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlo2 0 cko 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlo3 0 cko 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* EVEN LATCH OUTPUTS
* Symbol k is held from the k-th even sampling edge plus ddata until the next edge plus ddata.
* even level indices 312031023232121111333000200300220330202303222133
* even error bits 010000111000100100110110101101111011000110100101
vt0e t0es 0 pwl(0 {vdd} 4.75n {vdd} 4.85n 0 6.35n 0 6.45n {vdd} 9.55n {vdd} 9.65n 0 11.15n 0 11.25n {vdd}
+ 33.55n {vdd} 33.65n 0 38.35n 0 38.45n {vdd} 39.95n {vdd} 40.05n 0 43.15n 0 43.25n {vdd} 44.75n {vdd} 44.85n 0
+ 47.95n 0 48.05n {vdd} 51.15n {vdd} 51.25n 0 52.75n 0 52.85n {vdd} 55.95n {vdd} 56.05n 0 57.55n 0 57.65n {vdd}
+ 59.15n {vdd} 59.25n 0 60.75n 0 60.85n {vdd} 63.95n {vdd} 64.05n 0 65.55n 0 65.65n {vdd}) td={tstart+ddata}
vt1e t1es 0 pwl(0 {vdd} 1.55n {vdd} 1.65n 0 3.15n 0 3.25n {vdd} 4.75n {vdd} 4.85n 0 6.35n 0 6.45n {vdd}
+ 7.95n {vdd} 8.05n 0 11.15n 0 11.25n {vdd} 19.15n {vdd} 19.25n 0 20.75n 0 20.85n {vdd} 22.35n {vdd} 22.45n 0
+ 28.75n 0 28.85n {vdd} 33.55n {vdd} 33.65n 0 38.35n 0 38.45n {vdd} 39.95n {vdd} 40.05n 0 43.15n 0 43.25n {vdd}
+ 44.75n {vdd} 44.85n 0 47.95n 0 48.05n {vdd} 51.15n {vdd} 51.25n 0 52.75n 0 52.85n {vdd} 55.95n {vdd} 56.05n 0
+ 57.55n 0 57.65n {vdd} 59.15n {vdd} 59.25n 0 60.75n 0 60.85n {vdd} 63.95n {vdd} 64.05n 0 65.55n 0 65.65n {vdd}
+ 71.95n {vdd} 72.05n 0 73.55n 0 73.65n {vdd}) td={tstart+ddata}
vt2e t2es 0 pwl(0 {vdd} 1.55n {vdd} 1.65n 0 6.35n 0 6.45n {vdd} 7.95n {vdd} 8.05n 0 12.75n 0 12.85n {vdd}
+ 14.35n {vdd} 14.45n 0 15.95n 0 16.05n {vdd} 17.55n {vdd} 17.65n 0 28.75n 0 28.85n {vdd} 33.55n {vdd} 33.65n 0
+ 43.15n 0 43.25n {vdd} 44.75n {vdd} 44.85n 0 52.75n 0 52.85n {vdd} 55.95n {vdd} 56.05n 0 62.35n 0 62.45n {vdd}
+ 63.95n {vdd} 64.05n 0 65.55n 0 65.65n {vdd} 67.15n {vdd} 67.25n 0 73.55n 0 73.65n {vdd}) td={tstart+ddata}
verre erres 0 pwl(0 0 1.55n 0 1.65n {vdd} 3.15n {vdd} 3.25n 0 9.55n 0 9.65n {vdd} 14.35n {vdd} 14.45n 0
+ 19.15n 0 19.25n {vdd} 20.75n {vdd} 20.85n 0 23.95n 0 24.05n {vdd} 25.55n {vdd} 25.65n 0 28.75n 0 28.85n {vdd}
+ 31.95n {vdd} 32.05n 0 33.55n 0 33.65n {vdd} 36.75n {vdd} 36.85n 0 38.35n 0 38.45n {vdd} 39.95n {vdd} 40.05n 0
+ 41.55n 0 41.65n {vdd} 44.75n {vdd} 44.85n 0 46.35n 0 46.45n {vdd} 52.75n {vdd} 52.85n 0 54.35n 0 54.45n {vdd}
+ 57.55n {vdd} 57.65n 0 62.35n 0 62.45n {vdd} 65.55n {vdd} 65.65n 0 67.15n 0 67.25n {vdd} 68.75n {vdd} 68.85n 0
+ 71.95n 0 72.05n {vdd} 73.55n {vdd} 73.65n 0 75.15n 0 75.25n {vdd}) td={tstart+ddata}
rt0e t0es t0e 50
rt1e t1es t1e 50
rt2e t2es t2e 50
rerre erres erre 50

* ODD LATCH OUTPUTS
* odd level indices 310032021031223132301221131303022233320010012011
* odd error bits 000111100100010110011101010011111010000111000100
vt0o t0os 0 pwl(0 {vdd} 3.15n {vdd} 3.25n 0 6.35n 0 6.45n {vdd} 9.55n {vdd} 9.65n 0 11.15n 0 11.25n {vdd}
+ 14.35n {vdd} 14.45n 0 15.95n 0 16.05n {vdd} 30.35n {vdd} 30.45n 0 31.95n 0 32.05n {vdd} 44.75n {vdd} 44.85n 0
+ 46.35n 0 46.45n {vdd} 47.95n {vdd} 48.05n 0 49.55n 0 49.65n {vdd} 60.75n {vdd} 60.85n 0 63.95n 0 64.05n {vdd}
+ 65.55n {vdd} 65.65n 0 68.75n 0 68.85n {vdd} 71.95n {vdd} 72.05n 0 73.55n 0 73.65n {vdd}) td={tstart+0.8n+ddata}
vt1o t1os 0 pwl(0 {vdd} 1.55n {vdd} 1.65n 0 6.35n 0 6.45n {vdd} 9.55n {vdd} 9.65n 0 11.15n 0 11.25n {vdd}
+ 12.75n {vdd} 12.85n 0 15.95n 0 16.05n {vdd} 17.55n {vdd} 17.65n 0 19.15n 0 19.25n {vdd} 23.95n {vdd} 24.05n 0
+ 25.55n 0 25.65n {vdd} 30.35n {vdd} 30.45n 0 33.55n 0 33.65n {vdd} 36.75n {vdd} 36.85n 0 39.95n 0 40.05n {vdd}
+ 41.55n {vdd} 41.65n 0 43.15n 0 43.25n {vdd} 44.75n {vdd} 44.85n 0 46.35n 0 46.45n {vdd} 47.95n {vdd} 48.05n 0
+ 49.55n 0 49.65n {vdd} 60.75n {vdd} 60.85n 0 70.35n 0 70.45n {vdd} 71.95n {vdd} 72.05n 0) td={tstart+0.8n+ddata}
vt2o t2os 0 pwl(0 {vdd} 1.55n {vdd} 1.65n 0 6.35n 0 6.45n {vdd} 7.95n {vdd} 8.05n 0 15.95n 0 16.05n {vdd}
+ 17.55n {vdd} 17.65n 0 22.35n 0 22.45n {vdd} 23.95n {vdd} 24.05n 0 25.55n 0 25.65n {vdd} 27.15n {vdd} 27.25n 0
+ 28.75n 0 28.85n {vdd} 30.35n {vdd} 30.45n 0 39.95n 0 40.05n {vdd} 41.55n {vdd} 41.65n 0 43.15n 0 43.25n {vdd}
+ 44.75n {vdd} 44.85n 0 46.35n 0 46.45n {vdd} 47.95n {vdd} 48.05n 0 54.35n 0 54.45n {vdd} 59.15n {vdd} 59.25n 0) td={tstart+0.8n+ddata}
verro erros 0 pwl(0 0 4.75n 0 4.85n {vdd} 11.15n {vdd} 11.25n 0 14.35n 0 14.45n {vdd} 15.95n {vdd} 16.05n 0
+ 20.75n 0 20.85n {vdd} 22.35n {vdd} 22.45n 0 23.95n 0 24.05n {vdd} 27.15n {vdd} 27.25n 0 30.35n 0 30.45n {vdd}
+ 35.15n {vdd} 35.25n 0 36.75n 0 36.85n {vdd} 38.35n {vdd} 38.45n 0 39.95n 0 40.05n {vdd} 41.55n {vdd} 41.65n 0
+ 44.75n 0 44.85n {vdd} 52.75n {vdd} 52.85n 0 54.35n 0 54.45n {vdd} 55.95n {vdd} 56.05n 0 62.35n 0 62.45n {vdd}
+ 67.15n {vdd} 67.25n 0 71.95n 0 72.05n {vdd} 73.55n {vdd} 73.65n 0) td={tstart+0.8n+ddata}
rt0o t0os t0o 50
rt1o t1os t1o 50
rt2o t2os t2o 50
rerro erros erro 50

* EVEN HALF
xte t0e t1e t2e b1e b0e vdd 0 therm2bin
xde0 b0e cked ld_e dout_e0 dout_e3 dout_e6 dout_e9 vdd 0 demux4
xde1 b1e cked ld_e dout_e1 dout_e4 dout_e7 dout_e10 vdd 0 demux4
xde2 erre cked ld_e dout_e2 dout_e5 dout_e8 dout_e11 vdd 0 demux4

* ODD HALF
xto t0o t1o t2o b1o b0o vdd 0 therm2bin
xdo0 b0o ckod ld_o dout_o0 dout_o3 dout_o6 dout_o9 vdd 0 demux4
xdo1 b1o ckod ld_o dout_o1 dout_o4 dout_o7 dout_o10 vdd 0 demux4
xdo2 erro ckod ld_o dout_o2 dout_o5 dout_o8 dout_o11 vdd 0 demux4

* LOGIC LOAD
cclk156 clk156 0 50f
cde0 dout_e0 0 10f
cde1 dout_e1 0 10f
cde2 dout_e2 0 10f
cde3 dout_e3 0 10f
cde4 dout_e4 0 10f
cde5 dout_e5 0 10f
cde6 dout_e6 0 10f
cde7 dout_e7 0 10f
cde8 dout_e8 0 10f
cde9 dout_e9 0 10f
cde10 dout_e10 0 10f
cde11 dout_e11 0 10f
cdo0 dout_o0 0 10f
cdo1 dout_o1 0 10f
cdo2 dout_o2 0 10f
cdo3 dout_o3 0 10f
cdo4 dout_o4 0 10f
cdo5 dout_o5 0 10f
cdo6 dout_o6 0 10f
cdo7 dout_o7 0 10f
cdo8 dout_o8 0 10f
cdo9 dout_o9 0 10f
cdo10 dout_o10 0 10f
cdo11 dout_o11 0 10f
