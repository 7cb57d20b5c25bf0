* 22.2 um square MIM plate, top plate first, for comparing the standalone header with signoff's
.subckt mim_22u top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
.ends mim_22u
