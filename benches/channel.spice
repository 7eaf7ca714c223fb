* Couplings beyond the nearest neighbour are zero on purpose. Verbosity 1
* keeps ngspice's positive-definite check on the K sets but drops its note
* on every section's incomplete set.
.option indverbosity=1

.subckt channel na_p na_n nv_p nv_n nb_p nb_n fa_p fa_n fv_p fv_n fb_p fb_n gnd

* 40 mm route in 25 sections of 1.6 mm. A section delays 12 ps at 5 GHz,
* less than a sixteenth of a wavelength.
xs01 na_p na_n nv_p nv_n nb_p nb_n a_p01 a_n01 v_p01 v_n01 b_p01 b_n01 gnd channel_segment
xs02 a_p01 a_n01 v_p01 v_n01 b_p01 b_n01 a_p02 a_n02 v_p02 v_n02 b_p02 b_n02 gnd channel_segment
xs03 a_p02 a_n02 v_p02 v_n02 b_p02 b_n02 a_p03 a_n03 v_p03 v_n03 b_p03 b_n03 gnd channel_segment
xs04 a_p03 a_n03 v_p03 v_n03 b_p03 b_n03 a_p04 a_n04 v_p04 v_n04 b_p04 b_n04 gnd channel_segment
xs05 a_p04 a_n04 v_p04 v_n04 b_p04 b_n04 a_p05 a_n05 v_p05 v_n05 b_p05 b_n05 gnd channel_segment
xs06 a_p05 a_n05 v_p05 v_n05 b_p05 b_n05 a_p06 a_n06 v_p06 v_n06 b_p06 b_n06 gnd channel_segment
xs07 a_p06 a_n06 v_p06 v_n06 b_p06 b_n06 a_p07 a_n07 v_p07 v_n07 b_p07 b_n07 gnd channel_segment
xs08 a_p07 a_n07 v_p07 v_n07 b_p07 b_n07 a_p08 a_n08 v_p08 v_n08 b_p08 b_n08 gnd channel_segment
xs09 a_p08 a_n08 v_p08 v_n08 b_p08 b_n08 a_p09 a_n09 v_p09 v_n09 b_p09 b_n09 gnd channel_segment
xs10 a_p09 a_n09 v_p09 v_n09 b_p09 b_n09 a_p10 a_n10 v_p10 v_n10 b_p10 b_n10 gnd channel_segment
xs11 a_p10 a_n10 v_p10 v_n10 b_p10 b_n10 a_p11 a_n11 v_p11 v_n11 b_p11 b_n11 gnd channel_segment
xs12 a_p11 a_n11 v_p11 v_n11 b_p11 b_n11 a_p12 a_n12 v_p12 v_n12 b_p12 b_n12 gnd channel_segment
xs13 a_p12 a_n12 v_p12 v_n12 b_p12 b_n12 a_p13 a_n13 v_p13 v_n13 b_p13 b_n13 gnd channel_segment
xs14 a_p13 a_n13 v_p13 v_n13 b_p13 b_n13 a_p14 a_n14 v_p14 v_n14 b_p14 b_n14 gnd channel_segment
xs15 a_p14 a_n14 v_p14 v_n14 b_p14 b_n14 a_p15 a_n15 v_p15 v_n15 b_p15 b_n15 gnd channel_segment
xs16 a_p15 a_n15 v_p15 v_n15 b_p15 b_n15 a_p16 a_n16 v_p16 v_n16 b_p16 b_n16 gnd channel_segment
xs17 a_p16 a_n16 v_p16 v_n16 b_p16 b_n16 a_p17 a_n17 v_p17 v_n17 b_p17 b_n17 gnd channel_segment
xs18 a_p17 a_n17 v_p17 v_n17 b_p17 b_n17 a_p18 a_n18 v_p18 v_n18 b_p18 b_n18 gnd channel_segment
xs19 a_p18 a_n18 v_p18 v_n18 b_p18 b_n18 a_p19 a_n19 v_p19 v_n19 b_p19 b_n19 gnd channel_segment
xs20 a_p19 a_n19 v_p19 v_n19 b_p19 b_n19 a_p20 a_n20 v_p20 v_n20 b_p20 b_n20 gnd channel_segment
xs21 a_p20 a_n20 v_p20 v_n20 b_p20 b_n20 a_p21 a_n21 v_p21 v_n21 b_p21 b_n21 gnd channel_segment
xs22 a_p21 a_n21 v_p21 v_n21 b_p21 b_n21 a_p22 a_n22 v_p22 v_n22 b_p22 b_n22 gnd channel_segment
xs23 a_p22 a_n22 v_p22 v_n22 b_p22 b_n22 a_p23 a_n23 v_p23 v_n23 b_p23 b_n23 gnd channel_segment
xs24 a_p23 a_n23 v_p23 v_n23 b_p23 b_n23 a_p24 a_n24 v_p24 v_n24 b_p24 b_n24 gnd channel_segment
xs25 a_p24 a_n24 v_p24 v_n24 b_p24 b_n24 fa_p fa_n fv_p fv_n fb_p fb_n gnd channel_segment

.ends channel
