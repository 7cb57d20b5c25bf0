* A DUT that still holds a bench token
.subckt mirror_ref in out vss
R1 in vss ${VOLTAGE:rload}
R2 out vss 1k
.ends mirror_ref
