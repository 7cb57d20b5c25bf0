* Synapse units as Magic writes them after extraction: pieces of nets, either end first, a dummy with every
* terminal on vdd, bit 1's two units merged into one device of W 1.5 um, bit 2 written with m=4
.subckt synapse vdd vss ibias w3 w2 w1 w0 pre out vbp
X0 bias__a_3200_2892t20 vbp__label4xt30 vdd__label1xt100 vdd__label1xt18 sky130_fd_pr__pfet_g5v0d10v5 ad=0.10875 pd=1.04 as=0.10875 ps=1.04 w=0.75 l=13.3
X1 vdd__label1xt101 vbp__label4xt31 bias__a_3200_2892t21 vdd__label1xt18 sky130_fd_pr__pfet_g5v0d10v5 ad=0.10875 pd=1.04 as=0.10875 ps=1.04 w=0.75 l=13.3
X2 bias__a_3200_2892t22 vbp__label4xt32 vdd__label1xt102 vdd__label1xt18 sky130_fd_pr__pfet_g5v0d10v5 ad=0.10875 pd=1.04 as=0.10875 ps=1.04 w=0.75 l=13.3
X3 bias__a_3200_2892t23 vbp__label4xt33 vdd__label1xt103 vdd__label1xt18 sky130_fd_pr__pfet_g5v0d10v5 ad=0.10875 pd=1.04 as=0.10875 ps=1.04 w=0.75 l=13.3
X4 vdd__label1xt104 vbp__label4xt34 bias__a_3200_2892t24 vdd__label1xt18 sky130_fd_pr__pfet_g5v0d10v5 ad=0.10875 pd=1.04 as=0.10875 ps=1.04 w=0.75 l=13.3
X5 bias__a_3200_2892t25 vbp__label4xt35 vdd__label1xt105 vdd__label1xt18 sky130_fd_pr__pfet_g5v0d10v5 ad=0.10875 pd=1.04 as=0.10875 ps=1.04 w=0.75 l=13.3
X6 bias__a_3200_2892t26 vbp__label4xt36 vdd__label1xt106 vdd__label1xt18 sky130_fd_pr__pfet_g5v0d10v5 ad=0.10875 pd=1.04 as=0.10875 ps=1.04 w=0.75 l=13.3
X7 bias__a_3200_2892t27 vbp__label4xt37 vdd__label1xt107 vdd__label1xt18 sky130_fd_pr__pfet_g5v0d10v5 ad=0.10875 pd=1.04 as=0.10875 ps=1.04 w=0.75 l=13.3
X8 bias__a_3200_2892t28 vbp__label4xt38 vdd__label1xt108 vdd__label1xt18 sky130_fd_pr__pfet_g5v0d10v5 ad=0.10875 pd=1.04 as=0.10875 ps=1.04 w=0.75 l=13.3
X9 bias__a_3200_2892t29 vbp__label4xt39 vdd__label1xt109 vdd__label1xt18 sky130_fd_pr__pfet_g5v0d10v5 ad=0.10875 pd=1.04 as=0.10875 ps=1.04 w=0.75 l=13.3
X10 vdd__label1xt19 vdd__label1xt17 vdd__label1xt19 vdd__label1xt18 sky130_fd_pr__pfet_g5v0d10v5 ad=0.10875 pd=1.04 as=0 ps=0 w=0.75 l=13.3
X11 vdd__label1xt110 vbp__label4xt40 d0 vdd__label1xt18 sky130_fd_pr__pfet_g5v0d10v5 ad=0.10875 pd=1.04 as=0.10875 ps=1.04 w=0.75 l=13.3
X12 d1 vbp__label4xt41 vdd__label1xt111 vdd__label1xt18 sky130_fd_pr__pfet_g5v0d10v5 ad=0.10875 pd=1.04 as=0.10875 ps=1.04 w=1.5 l=13.3
X13 d2__a_3200_3522t16 vbp__label4xt42 vdd__label1xt112 vdd__label1xt18 sky130_fd_pr__pfet_g5v0d10v5 ad=0.10875 pd=1.04 as=0.10875 ps=1.04 w=0.75 l=13.3 m=4
X14 d3__a_3200_3207t32 vbp__label4xt43 vdd__label1xt113 vdd__label1xt18 sky130_fd_pr__pfet_g5v0d10v5 ad=0.10875 pd=1.04 as=0.10875 ps=1.04 w=0.75 l=13.3
X15 d3__a_3200_3207t33 vbp__label4xt44 vdd__label1xt114 vdd__label1xt18 sky130_fd_pr__pfet_g5v0d10v5 ad=0.10875 pd=1.04 as=0.10875 ps=1.04 w=0.75 l=13.3
X16 vdd__label1xt115 vbp__label4xt45 d3__a_3200_3207t34 vdd__label1xt18 sky130_fd_pr__pfet_g5v0d10v5 ad=0.10875 pd=1.04 as=0.10875 ps=1.04 w=0.75 l=13.3
X17 d3__a_3200_3207t35 vbp__label4xt46 vdd__label1xt116 vdd__label1xt18 sky130_fd_pr__pfet_g5v0d10v5 ad=0.10875 pd=1.04 as=0.10875 ps=1.04 w=0.75 l=13.3
X18 d3__a_3200_3207t36 vbp__label4xt47 vdd__label1xt117 vdd__label1xt18 sky130_fd_pr__pfet_g5v0d10v5 ad=0.10875 pd=1.04 as=0.10875 ps=1.04 w=0.75 l=13.3
X19 d3__a_3200_3207t37 vbp__label4xt48 vdd__label1xt118 vdd__label1xt18 sky130_fd_pr__pfet_g5v0d10v5 ad=0.10875 pd=1.04 as=0.10875 ps=1.04 w=0.75 l=13.3
X20 d3__a_3200_3207t38 vbp__label4xt49 vdd__label1xt119 vdd__label1xt18 sky130_fd_pr__pfet_g5v0d10v5 ad=0.10875 pd=1.04 as=0.10875 ps=1.04 w=0.75 l=13.3
X21 d3__a_3200_3207t39 vbp__label4xt50 vdd__label1xt120 vdd__label1xt18 sky130_fd_pr__pfet_g5v0d10v5 ad=0.10875 pd=1.04 as=0.10875 ps=1.04 w=0.75 l=13.3
X22 bias_source__w_7388_9048t7 vbp__label4xt16 vbp__label4xt17 bias_source__w_7388_9048t6 sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
R0 vdd__label1xt18 vdd 1.2
R1 d3__a_3200_3207t32 d3__a_3200_3207t33 3.4
C0 d3__a_3200_3207t32 vss 4.1f
.ends synapse
