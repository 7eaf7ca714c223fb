.subckt channel_segment_apart na_p na_n nv_p nv_n nb_p nb_n fa_p fa_n fv_p fv_n fb_p fb_n gnd

* The same 1.6 mm of route as channel_segment, with the three pairs apart:
* no coupling between pairs, and each conductor's share of the mutual
* capacitance to a neighbouring pair taken to ground, as the outer
* conductors already have it, so the pair keeps its 100 ohm.

* AGGRESSOR A, P SIDE
ra_p na_p sa_p1 1.2
rsa_p1 sa_p1 sa_p2 2.71
lsa_p1 sa_p1 sa_p2 2.70n
rsa_p2 sa_p2 sa_p3 1.81
lsa_p2 sa_p2 sa_p3 450p
rsa_p3 sa_p3 sa_p4 4.94
lsa_p3 sa_p3 sa_p4 307p
rsa_p4 sa_p4 sa_p5 11.1
lsa_p4 sa_p4 sa_p5 172p
la_p sa_p5 fa_p 771p
ca_p fa_p gnd 121f
rda_p1 fa_p da_p1 40.7k
cda_p1 da_p1 gnd 19.5f
rda_p2 fa_p da_p2 15.0k
cda_p2 da_p2 gnd 10.6f
rda_p3 fa_p da_p3 1.60k
cda_p3 da_p3 gnd 19.8f

* AGGRESSOR A, N SIDE
ra_n na_n sa_n1 1.2
rsa_n1 sa_n1 sa_n2 2.71
lsa_n1 sa_n1 sa_n2 2.70n
rsa_n2 sa_n2 sa_n3 1.81
lsa_n2 sa_n2 sa_n3 450p
rsa_n3 sa_n3 sa_n4 4.94
lsa_n3 sa_n3 sa_n4 307p
rsa_n4 sa_n4 sa_n5 11.1
lsa_n4 sa_n4 sa_n5 172p
la_n sa_n5 fa_n 771p
ca_n fa_n gnd 121f
rda_n1 fa_n da_n1 40.7k
cda_n1 da_n1 gnd 19.5f
rda_n2 fa_n da_n2 15.0k
cda_n2 da_n2 gnd 10.6f
rda_n3 fa_n da_n3 1.60k
cda_n3 da_n3 gnd 19.8f

* VICTIM, P SIDE
rv_p nv_p sv_p1 1.2
rsv_p1 sv_p1 sv_p2 2.71
lsv_p1 sv_p1 sv_p2 2.70n
rsv_p2 sv_p2 sv_p3 1.81
lsv_p2 sv_p2 sv_p3 450p
rsv_p3 sv_p3 sv_p4 4.94
lsv_p3 sv_p3 sv_p4 307p
rsv_p4 sv_p4 sv_p5 11.1
lsv_p4 sv_p4 sv_p5 172p
lv_p sv_p5 fv_p 771p
cv_p fv_p gnd 121f
rdv_p1 fv_p dv_p1 40.7k
cdv_p1 dv_p1 gnd 19.5f
rdv_p2 fv_p dv_p2 15.0k
cdv_p2 dv_p2 gnd 10.6f
rdv_p3 fv_p dv_p3 1.60k
cdv_p3 dv_p3 gnd 19.8f

* VICTIM, N SIDE
rv_n nv_n sv_n1 1.2
rsv_n1 sv_n1 sv_n2 2.71
lsv_n1 sv_n1 sv_n2 2.70n
rsv_n2 sv_n2 sv_n3 1.81
lsv_n2 sv_n2 sv_n3 450p
rsv_n3 sv_n3 sv_n4 4.94
lsv_n3 sv_n3 sv_n4 307p
rsv_n4 sv_n4 sv_n5 11.1
lsv_n4 sv_n4 sv_n5 172p
lv_n sv_n5 fv_n 771p
cv_n fv_n gnd 121f
rdv_n1 fv_n dv_n1 40.7k
cdv_n1 dv_n1 gnd 19.5f
rdv_n2 fv_n dv_n2 15.0k
cdv_n2 dv_n2 gnd 10.6f
rdv_n3 fv_n dv_n3 1.60k
cdv_n3 dv_n3 gnd 19.8f

* AGGRESSOR B, P SIDE
rb_p nb_p sb_p1 1.2
rsb_p1 sb_p1 sb_p2 2.71
lsb_p1 sb_p1 sb_p2 2.70n
rsb_p2 sb_p2 sb_p3 1.81
lsb_p2 sb_p2 sb_p3 450p
rsb_p3 sb_p3 sb_p4 4.94
lsb_p3 sb_p3 sb_p4 307p
rsb_p4 sb_p4 sb_p5 11.1
lsb_p4 sb_p4 sb_p5 172p
lb_p sb_p5 fb_p 771p
cb_p fb_p gnd 121f
rdb_p1 fb_p db_p1 40.7k
cdb_p1 db_p1 gnd 19.5f
rdb_p2 fb_p db_p2 15.0k
cdb_p2 db_p2 gnd 10.6f
rdb_p3 fb_p db_p3 1.60k
cdb_p3 db_p3 gnd 19.8f

* AGGRESSOR B, N SIDE
rb_n nb_n sb_n1 1.2
rsb_n1 sb_n1 sb_n2 2.71
lsb_n1 sb_n1 sb_n2 2.70n
rsb_n2 sb_n2 sb_n3 1.81
lsb_n2 sb_n2 sb_n3 450p
rsb_n3 sb_n3 sb_n4 4.94
lsb_n3 sb_n3 sb_n4 307p
rsb_n4 sb_n4 sb_n5 11.1
lsb_n4 sb_n4 sb_n5 172p
lb_n sb_n5 fb_n 771p
cb_n fb_n gnd 121f
rdb_n1 fb_n db_n1 40.7k
cdb_n1 db_n1 gnd 19.5f
rdb_n2 fb_n db_n2 15.0k
cdb_n2 db_n2 gnd 10.6f
rdb_n3 fb_n db_n3 1.60k
cdb_n3 db_n3 gnd 19.8f

* INDUCTIVE COUPLING WITHIN EACH PAIR
ka la_p la_n 0.30
kv lv_p lv_n 0.30
kb lb_p lb_n 0.30

* MUTUAL CAPACITANCE WITHIN EACH PAIR
cma fa_p fa_n 47.5f
cmv fv_p fv_n 47.5f
cmb fb_p fb_n 47.5f

.ends channel_segment_apart
