* Stand-in neuron for the power-up bench that never fires: spike is tied to vss
.subckt neuron vdd vss ibias ileak vth vmem w3 w2 w1 w0 pre spike
Rbias ibias vss 100k
Rleak ileak vss 1meg
Rth vth vss 1meg
Rmem vmem vss 1meg
Rw3 w3 vss 1meg
Rw2 w2 vss 1meg
Rw1 w1 vss 1meg
Rw0 w0 vss 1meg
Rpre pre vss 1meg
Rspike spike vss 10k
.ends
