* Behavioural stand-in of the neuron for the DAC and pulse benches: the synapse stand-in of synapse_ideal.spice
* on vmem, whose unit of w3 carries 1.5 units, and a 1:1 leak mirror that draws the ileak current from vmem.
.subckt neuron vdd vss ibias ileak vth vmem w3 w2 w1 w0 pre spike
Xsynapse vdd vss ibias w3 w2 w1 w0 pre vmem vbp synapse

* Mirror the ileak current 1:1 out of vmem, as the refractory cell's leak mirror does
Vleak_sense ileak leak_diode 0
Rleak_diode leak_diode vss 1meg
Bleak vmem vss I = i(Vleak_sense)

* Tie off the comparator's threshold input and the spike output
Rvth vth vss 1meg
Rspike spike vss 1meg
.ends neuron

.subckt synapse vdd vss ibias w3 w2 w1 w0 pre out vbp
Vsense ibias diode 0
Rdiode diode vss 800k
Rvbp vbp vss 1meg
Bquiet vdd vss I = 1.25 * i(Vsense)
Bout3 vdd out I = 0.85 * i(Vsense) * u(v(w3, vss) - v(vdd, vss) / 2) * min(max(v(pre, vss) / v(vdd, vss), 0), 1)
Bsink3 vdd vss I = 0.85 * i(Vsense) * u(v(w3, vss) - v(vdd, vss) / 2) * (1 - min(max(v(pre, vss) / v(vdd, vss), 0), 1))
Bout2 vdd out I = 0.4 * i(Vsense) * u(v(w2, vss) - v(vdd, vss) / 2) * min(max(v(pre, vss) / v(vdd, vss), 0), 1)
Bsink2 vdd vss I = 0.4 * i(Vsense) * u(v(w2, vss) - v(vdd, vss) / 2) * (1 - min(max(v(pre, vss) / v(vdd, vss), 0), 1))
Bout1 vdd out I = 0.2 * i(Vsense) * u(v(w1, vss) - v(vdd, vss) / 2) * min(max(v(pre, vss) / v(vdd, vss), 0), 1)
Bsink1 vdd vss I = 0.2 * i(Vsense) * u(v(w1, vss) - v(vdd, vss) / 2) * (1 - min(max(v(pre, vss) / v(vdd, vss), 0), 1))
Bout0 vdd out I = 0.1 * i(Vsense) * u(v(w0, vss) - v(vdd, vss) / 2) * min(max(v(pre, vss) / v(vdd, vss), 0), 1)
Bsink0 vdd vss I = 0.1 * i(Vsense) * u(v(w0, vss) - v(vdd, vss) / 2) * (1 - min(max(v(pre, vss) / v(vdd, vss), 0), 1))
.ends synapse
