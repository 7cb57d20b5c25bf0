* A DUT without the pin vss that the bench names
.subckt mirror_ref in out
R1 in out 1k
.ends mirror_ref
