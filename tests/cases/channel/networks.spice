* Matched resistive T pads with the channel's 13 ports. Each pad passes a
* voltage ratio of 1/k between 50 ohm ports, with series arms of
* 50 (k-1)/(k+1) and a shunt arm of 100 k/(k^2-1).

.subckt pad_k2 in out gnd
r1 in mid 16.666667
r2 mid gnd 66.666667
r3 mid out 16.666667
.ends pad_k2

.subckt pad_k4 in out gnd
r1 in mid 30
r2 mid gnd 26.666667
r3 mid out 30
.ends pad_k4

.subckt pad_k8 in out gnd
r1 in mid 38.888889
r2 mid gnd 12.698413
r3 mid out 38.888889
.ends pad_k8

* STRAIGHT, victim SDD21 = 0.25, no crosstalk
.subckt pads na_p na_n nv_p nv_n nb_p nb_n fa_p fa_n fv_p fv_n fb_p fb_n gnd
xap na_p fa_p gnd pad_k2
xan na_n fa_n gnd pad_k2
xvp nv_p fv_p gnd pad_k4
xvn nv_n fv_n gnd pad_k4
xbp nb_p fb_p gnd pad_k2
xbn nb_n fb_n gnd pad_k2
.ends pads

* VICTIM CROSSED AT THE FAR END, victim SDD21 = -0.25
.subckt swapped na_p na_n nv_p nv_n nb_p nb_n fa_p fa_n fv_p fv_n fb_p fb_n gnd
xap na_p fa_p gnd pad_k2
xan na_n fa_n gnd pad_k2
xvp nv_p fv_n gnd pad_k4
xvn nv_n fv_p gnd pad_k4
xbp nb_p fb_p gnd pad_k2
xbn nb_n fb_n gnd pad_k2
.ends swapped

* A ROUTED TO THE VICTIM END, A to victim 0.25, B to victim 0
.subckt crossed_a na_p na_n nv_p nv_n nb_p nb_n fa_p fa_n fv_p fv_n fb_p fb_n gnd
xap na_p fv_p gnd pad_k4
xan na_n fv_n gnd pad_k4
xvp nv_p fb_p gnd pad_k2
xvn nv_n fb_n gnd pad_k2
xbp nb_p fa_p gnd pad_k2
xbn nb_n fa_n gnd pad_k2
.ends crossed_a

* B ROUTED TO THE VICTIM END, B to victim 0.125, A to victim 0
.subckt crossed_b na_p na_n nv_p nv_n nb_p nb_n fa_p fa_n fv_p fv_n fb_p fb_n gnd
xap na_p fb_p gnd pad_k2
xan na_n fb_n gnd pad_k2
xvp nv_p fa_p gnd pad_k2
xvn nv_n fa_n gnd pad_k2
xbp nb_p fv_p gnd pad_k8
xbn nb_n fv_n gnd pad_k8
.ends crossed_b
