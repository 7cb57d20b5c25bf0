* Behavioural stand-in of the threshold comparator whose output never leaves vdd, so it never trips
.subckt comparator vdd vss vbp vmem vth out
Bout out vss V = v(vdd, vss)
Rmem vmem vss 1meg
Rth vth vss 1meg
.ends comparator
