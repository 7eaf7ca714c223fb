.subckt tap_switch q qb dp dn is vss
xm1 dp q is vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 52 uA/um at code 31, tables/gmid_nfet_01v8_ss_cold.csv, one shared drain
xm2 dn qb is vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends tap_switch
