* A DUT with a pin bulk that the bench lacks
.subckt mirror_ref in out vss bulk
R1 in vss 1k
R2 out bulk 1k
.ends mirror_ref
