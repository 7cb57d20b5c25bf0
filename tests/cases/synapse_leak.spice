* Behavioural stand-in of the synapse: ideal units of a tenth of the ibias current, switched by the weight and pre voltages,
* and a steady 1 nA into out, which flows whether pre pulses or not.
.subckt synapse vdd vss ibias w3 w2 w1 w0 pre out vbp
Vsense ibias diode 0
Rdiode diode vss 800k
Rvbp vbp vss 1meg
Ileak vdd out DC 1n
Bout3 vdd out I = 0.8 * i(Vsense) * u(v(w3, vss) - v(vdd, vss) / 2) * min(max(v(pre, vss) / v(vdd, vss), 0), 1)
Bsink3 vdd vss I = 0.8 * i(Vsense) * u(v(w3, vss) - v(vdd, vss) / 2) * (1 - min(max(v(pre, vss) / v(vdd, vss), 0), 1))
Bout2 vdd out I = 0.4 * i(Vsense) * u(v(w2, vss) - v(vdd, vss) / 2) * min(max(v(pre, vss) / v(vdd, vss), 0), 1)
Bsink2 vdd vss I = 0.4 * i(Vsense) * u(v(w2, vss) - v(vdd, vss) / 2) * (1 - min(max(v(pre, vss) / v(vdd, vss), 0), 1))
Bout1 vdd out I = 0.2 * i(Vsense) * u(v(w1, vss) - v(vdd, vss) / 2) * min(max(v(pre, vss) / v(vdd, vss), 0), 1)
Bsink1 vdd vss I = 0.2 * i(Vsense) * u(v(w1, vss) - v(vdd, vss) / 2) * (1 - min(max(v(pre, vss) / v(vdd, vss), 0), 1))
Bout0 vdd out I = 0.1 * i(Vsense) * u(v(w0, vss) - v(vdd, vss) / 2) * min(max(v(pre, vss) / v(vdd, vss), 0), 1)
Bsink0 vdd vss I = 0.1 * i(Vsense) * u(v(w0, vss) - v(vdd, vss) / 2) * (1 - min(max(v(pre, vss) / v(vdd, vss), 0), 1))
.ends synapse
