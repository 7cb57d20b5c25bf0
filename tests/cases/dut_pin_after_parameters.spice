* A DUT whose .subckt line puts the pin vss after a parameter
.subckt mirror_ref in out w=2.6 vss
R1 in vss 1k
R2 out vss 1k
.ends mirror_ref
