v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Refractory: reset = NOT(cout) OR one-shot, NMOS reset switch on vmem, one-shot timer charged from vbp, restore boost onto cout, spike buffer and 1:1 leak mirror. Typed out by xschem/refractory_schematic.py; edit that script and run it again.} -400 -600 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=vbp}
C {iopin.sym} -400 -380 0 0 {name=p4 lab=cout}
C {iopin.sym} -400 -340 0 0 {name=p5 lab=vmem}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=ileak}
C {opin.sym} -400 -260 0 0 {name=p7 lab=spike}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MI1P L=0.65 W=0.84 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=cout}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=coutb}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MI1N L=0.65 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=coutb}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=cout}
C {lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MTD L=0.65 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=timer}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=coutb}
C {lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MTS L=1.3 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 30 0 1 {name=l15 sig_type=std_logic lab=timer_source}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MTW L=0.65 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=timer_source}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=coutb}
C {lab_pin.sym} 820 30 0 1 {name=l19 sig_type=std_logic lab=timer}
C {lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=MI2P L=0.65 W=0.84 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1020 30 0 1 {name=l23 sig_type=std_logic lab=timerb}
C {lab_pin.sym} 1020 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MI2N L=0.65 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=timerb}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=timer}
C {lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 200 0 0 {name=MNP1 L=0.65 W=0.84 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l30 sig_type=std_logic lab=coutb}
C {lab_pin.sym} 220 230 0 1 {name=l31 sig_type=std_logic lab=nor_series}
C {lab_pin.sym} 220 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 200 0 0 {name=MNP2 L=0.65 W=0.84 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l33 sig_type=std_logic lab=nor_series}
C {lab_pin.sym} 380 200 0 0 {name=l34 sig_type=std_logic lab=timerb}
C {lab_pin.sym} 420 230 0 1 {name=l35 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 420 200 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 200 0 0 {name=MNN1 L=0.65 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l37 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 580 200 0 0 {name=l38 sig_type=std_logic lab=coutb}
C {lab_pin.sym} 620 230 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 200 0 0 {name=MNN2 L=0.65 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l41 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 780 200 0 0 {name=l42 sig_type=std_logic lab=timerb}
C {lab_pin.sym} 820 230 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 200 0 0 {name=MI3P L=0.65 W=0.84 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l46 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 1020 230 0 1 {name=l47 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1020 200 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MI3N L=0.65 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 sig_type=std_logic lab=reset}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 20 430 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 400 0 0 {name=MRS L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l53 sig_type=std_logic lab=vmem}
C {lab_pin.sym} 180 400 0 0 {name=l54 sig_type=std_logic lab=reset}
C {lab_pin.sym} 220 430 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 400 0 0 {name=MBS L=2.35 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l58 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 430 0 1 {name=l59 sig_type=std_logic lab=boost_source}
C {lab_pin.sym} 420 400 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 400 0 0 {name=MBW L=0.65 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l61 sig_type=std_logic lab=boost_source}
C {lab_pin.sym} 580 400 0 0 {name=l62 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 620 430 0 1 {name=l63 sig_type=std_logic lab=cout}
C {lab_pin.sym} 620 400 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 400 0 0 {name=MI4P L=0.65 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l66 sig_type=std_logic lab=reset}
C {lab_pin.sym} 820 430 0 1 {name=l67 sig_type=std_logic lab=spikeb}
C {lab_pin.sym} 820 400 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 400 0 0 {name=MI4N L=0.65 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l69 sig_type=std_logic lab=spikeb}
C {lab_pin.sym} 980 400 0 0 {name=l70 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1020 430 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 400 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=MI5P L=0.65 W=2 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=spikeb}
C {lab_pin.sym} 20 630 0 1 {name=l75 sig_type=std_logic lab=spike}
C {lab_pin.sym} 20 600 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 600 0 0 {name=MI5N L=0.65 W=1 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l77 sig_type=std_logic lab=spike}
C {lab_pin.sym} 180 600 0 0 {name=l78 sig_type=std_logic lab=spikeb}
C {lab_pin.sym} 220 630 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 600 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 600 0 0 {name=MLA L=4 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l81 sig_type=std_logic lab=ileak}
C {lab_pin.sym} 380 600 0 0 {name=l82 sig_type=std_logic lab=ileak}
C {lab_pin.sym} 420 630 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 600 0 0 {name=MLB L=4 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l85 sig_type=std_logic lab=vmem}
C {lab_pin.sym} 580 600 0 0 {name=l86 sig_type=std_logic lab=ileak}
C {lab_pin.sym} 620 630 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CT W=4.4 L=4.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l89 sig_type=std_logic lab=timer}
C {lab_pin.sym} 0 830 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=CB W=11.6 L=4.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l91 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 200 830 0 0 {name=l92 sig_type=std_logic lab=vdd}
