* mirror_ref, extracted by Magic
.subckt mirror_ref in out vss
X0 vss__t12 in__t8 out__t2 vss__t11 sky130_fd_pr__nfet_g5v0d10v5 ad=0.09425 pd=0.94 as=0.09425 ps=0.94 w=0.65 l=20
X1 in__t3 in__t2 vss__t14 vss__t13 sky130_fd_pr__nfet_g5v0d10v5 ad=0.09425 pd=0.94 as=0.09425 ps=0.94 w=0.65 l=20
X2 net3 in__t10 vss__t10 vss__t9 sky130_fd_pr__nfet_g5v0d10v5 ad=0.09425 pd=0.94 as=0.09425 ps=0.94 w=0.65 l=20
Rw0 out out__t2 220.49
Rw1 in in__t2 451.642
Rw2 in in__t3 12.0782
Rw3 in in__t8 451.642
Rw4 in in__t10 414.683
C0 in vss 1.2f
.ends mirror_ref
