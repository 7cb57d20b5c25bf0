* A DUT whose .subckt line carries name = value fields with spaces and no params:
.subckt mirror_ref in
+ out vss w = 2.6
+ l = 20
R1 in vss 1k
R2 out vss 1k
.ends mirror_ref
