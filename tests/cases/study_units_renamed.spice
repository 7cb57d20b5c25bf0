* Synapse units under other names, for the headroom study's unit finder. XMU3_0 and XMUB_0 are decoys: a switch
* on d3, and a pfet of L 13.3 um on vbp and bias whose other end is not on vdd.
.subckt synapse vdd vss ibias w3 w2 w1 w0 pre out vbp
XMRB vbp ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=19.4 W=4.8 nf=8 m=1
XMU3_0 out_link3_0 wb3 d3 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMUB_0 bias vbp bias_source vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XK1 d3 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XK2 bias vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XK3 d2 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XK4 d3 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XK5 bias vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XK6 d1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XK7 d3 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XK8 bias vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XK9 d2 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XK10 d0 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XK11 d3 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XK12 bias vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XK13 bias vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XK14 d1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XK15 d3 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XK16 bias vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XK17 d2 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XK18 bias vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XK19 d3 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XK20 bias vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XK21 d2 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XK22 d3 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XK23 bias vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XK24 d3 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XK25 bias vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XMCB vbp vbp bias_source bias_source sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=10 m=1
.ends
