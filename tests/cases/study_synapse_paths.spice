* Synapse DAC for the sizing study's rewrites, in the schematic's form: each unit with its own pair of
* series switches a path, each bit's cascodes, the replica's ten pairs and the diode. Of the phase logic
* only XMPA1 and XMPB1 are kept, as names close to the switches'.
.subckt synapse vdd vss ibias w3 w2 w1 w0 pre out vbp
XMRA ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=19.4 W=4.8 nf=8 m=1
XMRB vbp ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=19.4 W=4.8 nf=8 m=1
XMUB_0 bias vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XMUB_1 bias vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XMUB_2 bias vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XMUB_3 bias vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XMUB_4 bias vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XMUB_5 bias vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XMUB_6 bias vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XMUB_7 bias vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XMUB_8 bias vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XMUB_9 bias vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XMRW_0 bias_link0 vss bias vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMRP_0 bias_source vss bias_link0 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMRW_1 bias_link1 vss bias vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMRP_1 bias_source vss bias_link1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMRW_2 bias_link2 vss bias vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMRP_2 bias_source vss bias_link2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMRW_3 bias_link3 vss bias vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMRP_3 bias_source vss bias_link3 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMRW_4 bias_link4 vss bias vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMRP_4 bias_source vss bias_link4 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMRW_5 bias_link5 vss bias vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMRP_5 bias_source vss bias_link5 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMRW_6 bias_link6 vss bias vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMRP_6 bias_source vss bias_link6 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMRW_7 bias_link7 vss bias vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMRP_7 bias_source vss bias_link7 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMRW_8 bias_link8 vss bias vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMRP_8 bias_source vss bias_link8 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMRW_9 bias_link9 vss bias vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMRP_9 bias_source vss bias_link9 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMCB vbp vbp bias_source bias_source sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=10 m=1
XMU0_0 d0 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XMWO0_0 out_link0_0 wb0 d0 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMPO0_0 out_source0 phase_out out_link0_0 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMCO0 out vbp out_source0 out_source0 sky130_fd_pr__pfet_g5v0d10v5 L=0.55 W=2 nf=1 m=1
XMWD0_0 dump_link0_0 wb0 d0 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMPD0_0 dump_source0 phase_dump dump_link0_0 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMCD0 vss vbp dump_source0 dump_source0 sky130_fd_pr__pfet_g5v0d10v5 L=0.55 W=2 nf=1 m=1
XMWP0 wb0 w0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.65 W=0.84 nf=1 m=1
XMWN0 wb0 w0 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.65 W=0.42 nf=1 m=1
XMU1_0 d1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XMU1_1 d1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XMWO1_0 out_link1_0 wb1 d1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMPO1_0 out_source1 phase_out out_link1_0 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMWO1_1 out_link1_1 wb1 d1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMPO1_1 out_source1 phase_out out_link1_1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMCO1 out vbp out_source1 out_source1 sky130_fd_pr__pfet_g5v0d10v5 L=0.55 W=4 nf=2 m=1
XMWD1_0 dump_link1_0 wb1 d1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMPD1_0 dump_source1 phase_dump dump_link1_0 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMWD1_1 dump_link1_1 wb1 d1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMPD1_1 dump_source1 phase_dump dump_link1_1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMCD1 vss vbp dump_source1 dump_source1 sky130_fd_pr__pfet_g5v0d10v5 L=0.55 W=4 nf=2 m=1
XMWP1 wb1 w1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.65 W=0.84 nf=1 m=1
XMWN1 wb1 w1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.65 W=0.42 nf=1 m=1
XMU2_0 d2 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XMU2_1 d2 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XMU2_2 d2 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XMU2_3 d2 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XMWO2_0 out_link2_0 wb2 d2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMPO2_0 out_source2 phase_out out_link2_0 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMWO2_1 out_link2_1 wb2 d2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMPO2_1 out_source2 phase_out out_link2_1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMWO2_2 out_link2_2 wb2 d2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMPO2_2 out_source2 phase_out out_link2_2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMWO2_3 out_link2_3 wb2 d2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMPO2_3 out_source2 phase_out out_link2_3 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMCO2 out vbp out_source2 out_source2 sky130_fd_pr__pfet_g5v0d10v5 L=0.55 W=8 nf=4 m=1
XMWD2_0 dump_link2_0 wb2 d2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMPD2_0 dump_source2 phase_dump dump_link2_0 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMWD2_1 dump_link2_1 wb2 d2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMPD2_1 dump_source2 phase_dump dump_link2_1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMWD2_2 dump_link2_2 wb2 d2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMPD2_2 dump_source2 phase_dump dump_link2_2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMWD2_3 dump_link2_3 wb2 d2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMPD2_3 dump_source2 phase_dump dump_link2_3 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMCD2 vss vbp dump_source2 dump_source2 sky130_fd_pr__pfet_g5v0d10v5 L=0.55 W=8 nf=4 m=1
XMWP2 wb2 w2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.65 W=0.84 nf=1 m=1
XMWN2 wb2 w2 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.65 W=0.42 nf=1 m=1
XMU3_0 d3 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XMU3_1 d3 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XMU3_2 d3 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XMU3_3 d3 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XMU3_4 d3 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XMU3_5 d3 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XMU3_6 d3 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XMU3_7 d3 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 m=1
XMWO3_0 out_link3_0 wb3 d3 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMPO3_0 out_source3 phase_out out_link3_0 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMWO3_1 out_link3_1 wb3 d3 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMPO3_1 out_source3 phase_out out_link3_1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMWO3_2 out_link3_2 wb3 d3 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMPO3_2 out_source3 phase_out out_link3_2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMWO3_3 out_link3_3 wb3 d3 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMPO3_3 out_source3 phase_out out_link3_3 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMWO3_4 out_link3_4 wb3 d3 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMPO3_4 out_source3 phase_out out_link3_4 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMWO3_5 out_link3_5 wb3 d3 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMPO3_5 out_source3 phase_out out_link3_5 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMWO3_6 out_link3_6 wb3 d3 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMPO3_6 out_source3 phase_out out_link3_6 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMWO3_7 out_link3_7 wb3 d3 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMPO3_7 out_source3 phase_out out_link3_7 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMCO3 out vbp out_source3 out_source3 sky130_fd_pr__pfet_g5v0d10v5 L=0.55 W=16 nf=8 m=1
XMWD3_0 dump_link3_0 wb3 d3 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMPD3_0 dump_source3 phase_dump dump_link3_0 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMWD3_1 dump_link3_1 wb3 d3 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMPD3_1 dump_source3 phase_dump dump_link3_1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMWD3_2 dump_link3_2 wb3 d3 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMPD3_2 dump_source3 phase_dump dump_link3_2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMWD3_3 dump_link3_3 wb3 d3 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMPD3_3 dump_source3 phase_dump dump_link3_3 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMWD3_4 dump_link3_4 wb3 d3 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMPD3_4 dump_source3 phase_dump dump_link3_4 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMWD3_5 dump_link3_5 wb3 d3 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMPD3_5 dump_source3 phase_dump dump_link3_5 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMWD3_6 dump_link3_6 wb3 d3 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMPD3_6 dump_source3 phase_dump dump_link3_6 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMWD3_7 dump_link3_7 wb3 d3 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMPD3_7 dump_source3 phase_dump dump_link3_7 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMCD3 vss vbp dump_source3 dump_source3 sky130_fd_pr__pfet_g5v0d10v5 L=0.55 W=16 nf=8 m=1
XMWP3 wb3 w3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.65 W=0.84 nf=1 m=1
XMWN3 wb3 w3 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.65 W=0.42 nf=1 m=1
XMPA1 dump_series preb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.65 W=0.84 nf=1 m=1
XMPB1 out_series pre vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.65 W=0.84 nf=1 m=1
.ends
