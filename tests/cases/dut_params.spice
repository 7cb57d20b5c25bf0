* A DUT whose .subckt line ends in params: and default values
.subckt mirror_ref in out vss params: w=2.6 l=20
R1 in vss 1k
R2 out vss 1k
.ends mirror_ref
