v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Synapse: weight DAC of 15 PMOS units on vbp, ten bias units fed 1 uA by the reference mirror, a cascode and four switches a bit} -400 -600 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=w3}
C {ipin.sym} -400 -340 0 0 {name=p5 lab=w2}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=w1}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=w0}
C {ipin.sym} -400 -220 0 0 {name=p8 lab=pre}
C {iopin.sym} -400 -180 0 0 {name=p9 lab=out}
C {opin.sym} -400 -140 0 0 {name=p10 lab=vbp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MRA L=19.4 W=4.8 nf=8 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MRB L=19.4 W=4.8 nf=8 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MUB L=13.3 W=7.5 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l9 sig_type=std_logic lab=bias}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MU0 L=13.3 W=0.75 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l13 sig_type=std_logic lab=d0}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MU1 L=13.3 W=1.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l17 sig_type=std_logic lab=d1}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=MU2 L=13.3 W=3 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l21 sig_type=std_logic lab=d2}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MU3 L=13.3 W=6 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l25 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=MCB L=1.5 W=10 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l29 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1420 -30 0 1 {name=l31 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1420 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=MC0 L=1.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l33 sig_type=std_logic lab=c0}
C {lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 170 0 1 {name=l35 sig_type=std_logic lab=d0}
C {lab_pin.sym} 20 200 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 200 0 0 {name=MC1 L=1.5 W=2 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l37 sig_type=std_logic lab=c1}
C {lab_pin.sym} 180 200 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 170 0 1 {name=l39 sig_type=std_logic lab=d1}
C {lab_pin.sym} 220 200 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 200 0 0 {name=MC2 L=1.5 W=4 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l41 sig_type=std_logic lab=c2}
C {lab_pin.sym} 380 200 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 170 0 1 {name=l43 sig_type=std_logic lab=d2}
C {lab_pin.sym} 420 200 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 200 0 0 {name=MC3 L=1.5 W=8 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l45 sig_type=std_logic lab=c3}
C {lab_pin.sym} 580 200 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 170 0 1 {name=l47 sig_type=std_logic lab=d3}
C {lab_pin.sym} 620 200 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 200 0 0 {name=MA0 L=0.6 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l49 sig_type=std_logic lab=p0}
C {lab_pin.sym} 780 200 0 0 {name=l50 sig_type=std_logic lab=a}
C {lab_pin.sym} 820 230 0 1 {name=l51 sig_type=std_logic lab=c0}
C {lab_pin.sym} 820 200 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 200 0 0 {name=MWO0 L=0.6 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l53 sig_type=std_logic lab=out}
C {lab_pin.sym} 980 200 0 0 {name=l54 sig_type=std_logic lab=w0}
C {lab_pin.sym} 1020 230 0 1 {name=l55 sig_type=std_logic lab=p0}
C {lab_pin.sym} 1020 200 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=MB0 L=0.6 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l57 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1180 200 0 0 {name=l58 sig_type=std_logic lab=b}
C {lab_pin.sym} 1220 230 0 1 {name=l59 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1220 200 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 200 0 0 {name=MWV0 L=0.6 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l61 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1380 200 0 0 {name=l62 sig_type=std_logic lab=w0}
C {lab_pin.sym} 1420 230 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MA1 L=0.6 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l65 sig_type=std_logic lab=p1}
C {lab_pin.sym} -20 400 0 0 {name=l66 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 430 0 1 {name=l67 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 400 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 400 0 0 {name=MWO1 L=0.6 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l69 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 400 0 0 {name=l70 sig_type=std_logic lab=w1}
C {lab_pin.sym} 220 430 0 1 {name=l71 sig_type=std_logic lab=p1}
C {lab_pin.sym} 220 400 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 400 0 0 {name=MB1 L=0.6 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l73 sig_type=std_logic lab=c1}
C {lab_pin.sym} 380 400 0 0 {name=l74 sig_type=std_logic lab=b}
C {lab_pin.sym} 420 430 0 1 {name=l75 sig_type=std_logic lab=q1}
C {lab_pin.sym} 420 400 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 400 0 0 {name=MWV1 L=0.6 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l77 sig_type=std_logic lab=q1}
C {lab_pin.sym} 580 400 0 0 {name=l78 sig_type=std_logic lab=w1}
C {lab_pin.sym} 620 430 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 400 0 0 {name=MA2 L=0.6 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l81 sig_type=std_logic lab=p2}
C {lab_pin.sym} 780 400 0 0 {name=l82 sig_type=std_logic lab=a}
C {lab_pin.sym} 820 430 0 1 {name=l83 sig_type=std_logic lab=c2}
C {lab_pin.sym} 820 400 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 400 0 0 {name=MWO2 L=0.6 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l85 sig_type=std_logic lab=out}
C {lab_pin.sym} 980 400 0 0 {name=l86 sig_type=std_logic lab=w2}
C {lab_pin.sym} 1020 430 0 1 {name=l87 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1020 400 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 400 0 0 {name=MB2 L=0.6 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l89 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1180 400 0 0 {name=l90 sig_type=std_logic lab=b}
C {lab_pin.sym} 1220 430 0 1 {name=l91 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1220 400 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 400 0 0 {name=MWV2 L=0.6 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l93 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1380 400 0 0 {name=l94 sig_type=std_logic lab=w2}
C {lab_pin.sym} 1420 430 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 400 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MA3 L=0.6 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l97 sig_type=std_logic lab=p3}
C {lab_pin.sym} -20 600 0 0 {name=l98 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 630 0 1 {name=l99 sig_type=std_logic lab=c3}
C {lab_pin.sym} 20 600 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 600 0 0 {name=MWO3 L=0.6 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l101 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 600 0 0 {name=l102 sig_type=std_logic lab=w3}
C {lab_pin.sym} 220 630 0 1 {name=l103 sig_type=std_logic lab=p3}
C {lab_pin.sym} 220 600 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 600 0 0 {name=MB3 L=0.6 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l105 sig_type=std_logic lab=c3}
C {lab_pin.sym} 380 600 0 0 {name=l106 sig_type=std_logic lab=b}
C {lab_pin.sym} 420 630 0 1 {name=l107 sig_type=std_logic lab=q3}
C {lab_pin.sym} 420 600 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 600 0 0 {name=MWV3 L=0.6 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l109 sig_type=std_logic lab=q3}
C {lab_pin.sym} 580 600 0 0 {name=l110 sig_type=std_logic lab=w3}
C {lab_pin.sym} 620 630 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 600 0 0 {name=MIP L=0.65 W=0.84 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l113 sig_type=std_logic lab=preb}
C {lab_pin.sym} 780 600 0 0 {name=l114 sig_type=std_logic lab=pre}
C {lab_pin.sym} 820 570 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 600 0 0 {name=MIN L=0.65 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l117 sig_type=std_logic lab=preb}
C {lab_pin.sym} 980 600 0 0 {name=l118 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1020 630 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 600 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 600 0 0 {name=MPA1 L=0.65 W=0.84 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l121 sig_type=std_logic lab=ma}
C {lab_pin.sym} 1180 600 0 0 {name=l122 sig_type=std_logic lab=preb}
C {lab_pin.sym} 1220 570 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 600 0 0 {name=MPA2 L=0.65 W=0.84 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 630 0 1 {name=l125 sig_type=std_logic lab=a}
C {lab_pin.sym} 1380 600 0 0 {name=l126 sig_type=std_logic lab=b}
C {lab_pin.sym} 1420 570 0 1 {name=l127 sig_type=std_logic lab=ma}
C {lab_pin.sym} 1420 600 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=MNA1 L=0.65 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l129 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 800 0 0 {name=l130 sig_type=std_logic lab=preb}
C {lab_pin.sym} 20 830 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 800 0 0 {name=MNA2 L=0.65 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l133 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 800 0 0 {name=l134 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 830 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 800 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 800 0 0 {name=MPB1 L=0.65 W=0.84 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 830 0 1 {name=l137 sig_type=std_logic lab=mb}
C {lab_pin.sym} 380 800 0 0 {name=l138 sig_type=std_logic lab=pre}
C {lab_pin.sym} 420 770 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 800 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 800 0 0 {name=MPB2 L=0.65 W=0.84 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 830 0 1 {name=l141 sig_type=std_logic lab=b}
C {lab_pin.sym} 580 800 0 0 {name=l142 sig_type=std_logic lab=a}
C {lab_pin.sym} 620 770 0 1 {name=l143 sig_type=std_logic lab=mb}
C {lab_pin.sym} 620 800 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 800 0 0 {name=MNB1 L=0.65 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l145 sig_type=std_logic lab=b}
C {lab_pin.sym} 780 800 0 0 {name=l146 sig_type=std_logic lab=pre}
C {lab_pin.sym} 820 830 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 800 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 800 0 0 {name=MNB2 L=0.65 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l149 sig_type=std_logic lab=b}
C {lab_pin.sym} 980 800 0 0 {name=l150 sig_type=std_logic lab=a}
C {lab_pin.sym} 1020 830 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 800 0 1 {name=l152 sig_type=std_logic lab=vss}
