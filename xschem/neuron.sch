v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Neuron: the synapse charges Cmem on vmem, the comparator trips at vth, and refractory resets vmem and drives spike} -400 -600 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=ileak}
C {ipin.sym} -400 -340 0 0 {name=p5 lab=vth}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vmem}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=w3}
C {ipin.sym} -400 -220 0 0 {name=p8 lab=w2}
C {ipin.sym} -400 -180 0 0 {name=p9 lab=w1}
C {ipin.sym} -400 -140 0 0 {name=p10 lab=w0}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=pre}
C {opin.sym} -400 -60 0 0 {name=p12 lab=spike}
C {synapse.sym} 0 0 0 0 {name=xsynapse}
C {lab_pin.sym} -60 -70 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 -50 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 -30 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -60 -10 0 0 {name=l4 sig_type=std_logic lab=w3}
C {lab_pin.sym} -60 10 0 0 {name=l5 sig_type=std_logic lab=w2}
C {lab_pin.sym} -60 30 0 0 {name=l6 sig_type=std_logic lab=w1}
C {lab_pin.sym} -60 50 0 0 {name=l7 sig_type=std_logic lab=w0}
C {lab_pin.sym} -60 70 0 0 {name=l8 sig_type=std_logic lab=pre}
C {lab_pin.sym} 60 -10 0 1 {name=l9 sig_type=std_logic lab=vmem}
C {lab_pin.sym} 60 10 0 1 {name=l10 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=Cmem W=17.7 L=27.865 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l11 sig_type=std_logic lab=vmem}
C {lab_pin.sym} 240 30 0 0 {name=l12 sig_type=std_logic lab=vss}
C {comparator.sym} 500 0 0 0 {name=xcomparator}
C {lab_pin.sym} 440 -50 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -10 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 10 0 0 {name=l16 sig_type=std_logic lab=vmem}
C {lab_pin.sym} 440 30 0 0 {name=l17 sig_type=std_logic lab=vth}
C {lab_pin.sym} 560 0 0 1 {name=l18 sig_type=std_logic lab=cout}
C {refractory.sym} 800 0 0 0 {name=xrefractory}
C {lab_pin.sym} 740 -50 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -30 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -10 0 0 {name=l21 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 740 10 0 0 {name=l22 sig_type=std_logic lab=cout}
C {lab_pin.sym} 740 30 0 0 {name=l23 sig_type=std_logic lab=vmem}
C {lab_pin.sym} 740 50 0 0 {name=l24 sig_type=std_logic lab=ileak}
C {lab_pin.sym} 860 0 0 1 {name=l25 sig_type=std_logic lab=spike}
