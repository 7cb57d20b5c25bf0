* Behavioural stand-in of the synapse: ideal units of a tenth of the ibias current, switched by the weight and pre voltages,
* and an extra charge into out at each rising edge of pre of 4 fC + 20 fC/V x (v(out) - 0.6 V),
* so -6 fC with out at 0.1 V and +14 fC with out at 1.1 V.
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
