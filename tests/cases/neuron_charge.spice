* Behavioural stand-in of the neuron for the pulse bench: the synapse stand-in of synapse_charge.spice on vmem,
* which adds 4 fC + 20 fC/V x (v(vmem) - 0.6 V) at each rising edge of pre, and a 1:1 leak mirror that draws
* the ileak current from vmem.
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
Bout3 vdd out I = 0.8 * i(Vsense) * u(v(w3, vss) - v(vdd, vss) / 2) * min(max(v(pre, vss) / v(vdd, vss), 0), 1)
Bsink3 vdd vss I = 0.8 * i(Vsense) * u(v(w3, vss) - v(vdd, vss) / 2) * (1 - min(max(v(pre, vss) / v(vdd, vss), 0), 1))
Bout2 vdd out I = 0.4 * i(Vsense) * u(v(w2, vss) - v(vdd, vss) / 2) * min(max(v(pre, vss) / v(vdd, vss), 0), 1)
Bsink2 vdd vss I = 0.4 * i(Vsense) * u(v(w2, vss) - v(vdd, vss) / 2) * (1 - min(max(v(pre, vss) / v(vdd, vss), 0), 1))
Bout1 vdd out I = 0.2 * i(Vsense) * u(v(w1, vss) - v(vdd, vss) / 2) * min(max(v(pre, vss) / v(vdd, vss), 0), 1)
Bsink1 vdd vss I = 0.2 * i(Vsense) * u(v(w1, vss) - v(vdd, vss) / 2) * (1 - min(max(v(pre, vss) / v(vdd, vss), 0), 1))
Bout0 vdd out I = 0.1 * i(Vsense) * u(v(w0, vss) - v(vdd, vss) / 2) * min(max(v(pre, vss) / v(vdd, vss), 0), 1)
Bsink0 vdd vss I = 0.1 * i(Vsense) * u(v(w0, vss) - v(vdd, vss) / 2) * (1 - min(max(v(pre, vss) / v(vdd, vss), 0), 1))

* Follow pre on 1 pF and copy the charging current, scaled to the extra charge, into out.
* The latch follows pre down as well, so that every rising edge injects and not only the first.
Clatch latch vss 1p
Blatch vdd latch I = 1m * (v(pre, vss) - v(latch, vss))
Binject vdd out I = (4f + 20f * (v(out, vss) - 0.6)) / (1p * v(vdd, vss)) * 1m * max(v(pre, vss) - v(latch, vss), 0)
.ends synapse
