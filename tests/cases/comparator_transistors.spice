* Transistor-level stand-in of the threshold comparator, for trying the comparator bench before its netlist exists
.subckt comparator vdd vss vbp vmem vth out
XMA xd vmem tail vdd sky130_fd_pr__pfet_g5v0d10v5 W=32 L=4 nf=8
XMB x vth tail vdd sky130_fd_pr__pfet_g5v0d10v5 W=32 L=4 nf=8
XL1 xd xd vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=16 nf=4
XL2 x xd vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=16 nf=4
XT tail vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.25 L=13.3 nf=3
XP out vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=13.3 nf=1
XN out x vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=6 nf=1
.ends comparator
