v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=in}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=20 W=2.6 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=in}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M2 L=20 W=2.6 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
