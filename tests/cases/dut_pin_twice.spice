* A DUT whose .subckt line names the pin in twice
.subckt mirror_ref in out in vss
R1 in vss 1k
R2 out vss 1k
.ends mirror_ref
