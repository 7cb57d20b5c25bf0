* Stand-in neuron for the power-up bench: spike is a train of 200 ns pulses every 2 us
* A supply present at the operating point charges the sense node to vdd, and a ramp from 0 V leaves it near vss,
* because its time constant is 1 s. The train's first rise through vdd/2, 2.5 ns into its 5 ns edge, comes at
* 1.4 periods after the end of the ramp, 10 us, or after time 0 when the supply is present from the operating point.
* vmem ends in 1 Mohm, so it reads the input current in uA as volts.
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
Rsense vdd sense 1e9
Csense sense vss 1e-9
Vramp_train ramp_train vss PULSE(0 3.3 12.7975u 5n 5n 200n 2u)
Vdc_train dc_train vss PULSE(0 3.3 2.7975u 5n 5n 200n 2u)
Bspike spike vss V = v(ramp_train, vss) * (1 - u(v(sense, vss) - 1)) + v(dc_train, vss) * u(v(sense, vss) - 1)
.ends
