* Stand-in neuron for the spikes bench: spike is a known waveform
* The neuron's pins end in resistors. spike carries 33 whole pulses from 2 us, one at 68 us whose peak
* touches vdd/2 without crossing it, and one at 70 us that a glitch to 1.0 V splits in two. The glitch falls below
* the bridge's lower threshold of 1.485 V, so the counter sees two spikes as well. By hand the waveform
* holds 33 + 0 + 2 = 35 rising crossings of vdd/2, and the counter reads 35.
.subckt neuron vdd vss ibias ileak vth vmem w3 w2 w1 w0 pre spike
Rbias ibias vss 100k
Rleak ileak vss 1meg
Rth vth vss 1meg
Rmem vmem vss 100k
Rw3 w3 vss 1meg
Rw2 w2 vss 1meg
Rw1 w1 vss 1meg
Rw0 w0 vss 1meg
Rpre pre vss 1meg
Vwhole whole vss PULSE(0 3.3 2u 5n 5n 200n 2u 33)
Vodd odd whole PWL(0 0 68u 0 68.1u 1.65 68.2u 0 70u 0 70.005u 3.3 70.1u 3.3 70.105u 1.0
+ 70.115u 1.0 70.12u 3.3 70.2u 3.3 70.205u 0)
Rspike odd spike 10
.ends
