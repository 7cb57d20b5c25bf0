v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Threshold comparator: PMOS pair, NMOS mirror load, NMOS common-source stage with a 0.1 uA load} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -220 0 0 {name=p3 lab=vbp}
C {ipin.sym} -200 -180 0 0 {name=p4 lab=vmem}
C {ipin.sym} -200 -140 0 0 {name=p5 lab=vth}
C {opin.sym} -200 -100 0 0 {name=p6 lab=out}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MA L=4 W=32 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=xd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vmem}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MB L=4 W=32 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=vth}
C {lab_pin.sym} 220 -30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=ML1 L=16 W=4 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 sig_type=std_logic lab=xd}
C {lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=xd}
C {lab_pin.sym} 20 230 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=ML2 L=16 W=4 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 180 200 0 0 {name=l14 sig_type=std_logic lab=xd}
C {lab_pin.sym} 220 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -200 0 0 {name=MT L=13.3 W=2.25 nf=3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -170 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 -200 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 -230 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -200 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -200 0 0 {name=MP L=13.3 W=0.75 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 -200 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -230 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -200 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=MN L=4 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 200 0 0 {name=l26 sig_type=std_logic lab=x}
C {lab_pin.sym} 420 230 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l28 sig_type=std_logic lab=vss}
