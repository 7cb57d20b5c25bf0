* Ideal 1:N stand-in for the mirror bench: a resistor diode and a current-controlled output of gain
* G. The MOS lines sit on nodes of their own with no bias, so they carry no current; they only
* tell the figure code the ratio N, through Magic's naming of a port's pieces as in__* and out__*.
.subckt mirror_ref in out vss
Vsense in mid 0
Rdiode mid vss 500k
Fout out vss Vsense {gain}
Vstub_in in__stub vss 0
Vstub_out out__stub vss 0
XA in__stub in__stub vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1
XB out__stub in__stub vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W={width} nf=1
.ends mirror_ref
