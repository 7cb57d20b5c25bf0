* a neuron's vmem as extraction writes it: the plate, wiring to other nets, and a capacitor inside vmem
.subckt neuron vdd vss ibias ileak vth vmem w3 w2 w1 w0 pre spike
X160 vmem__label0xt10 vss__label2xt131 sky130_fd_pr__cap_mim_m3_1 l=27.865 w=17.7
X240 vbp__a_473_255t18 vdd__label1xt184 sky130_fd_pr__cap_mim_m3_1 l=4.4 w=11.6
C1 vmem__label0xt1 vss 20f
C2 vdd__label1xt3 vmem__label0xt2 11.5f
C3 vmem__label0xt4 vmem__label0xt5 3f
C4 vth vss 7f
.ends
