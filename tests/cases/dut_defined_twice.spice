* A DUT file that defines mirror_ref twice, with different pin orders
.subckt mirror_ref in out vss
R1 in vss 1k
R2 out vss 1k
.ends mirror_ref
.subckt mirror_ref vss out in
R1 in vss 2k
R2 out vss 2k
.ends mirror_ref
