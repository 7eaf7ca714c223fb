* A segment that does not exist
.subckt broken na_p na_n nv_p nv_n nb_p nb_n fa_p fa_n fv_p fv_n fb_p fb_n gnd
xs01 na_p na_n nv_p nv_n nb_p nb_n fa_p fa_n fv_p fv_n fb_p fb_n gnd no_such_segment
.ends broken

* Coupling coefficients that no real set of conductors can have
.subckt overcoupled na_p na_n nv_p nv_n nb_p nb_n fa_p fa_n fv_p fv_n fb_p fb_n gnd
l1 na_p fa_p 1n
l2 nv_p fv_p 1n
l3 nb_p fb_p 1n
k12 l1 l2 0.9
k23 l2 l3 0.9
k13 l1 l3 -0.9
r1 na_n fa_n 1
r2 nv_n fv_n 1
r3 nb_n fb_n 1
.ends overcoupled
