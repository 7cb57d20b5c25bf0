* A DUT whose .subckt line spells its name and pins in upper case
.SUBCKT MIRROR_REF IN OUT VSS
R1 IN VSS 1k
R2 OUT VSS 1k
.ENDS MIRROR_REF
