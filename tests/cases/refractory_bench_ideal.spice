* Refractory stand-in

* Its figures at 3.3 V follow from its values. Reset is high while cout is below vdd/2, and for 100 ns after cout rises through vdd/2, while an ideal
* timer of 0.1 pF charges at 1 uA to 1 V. Spike slews at constant currents, 176 uA up and 264 uA down, which
* into 200 fF at 3.3 V give 3 ns and 2 ns from 10 to 90 %, and fall to vdd/2 1.25 ns after reset falls.
* While reset is high, the switch holds vmem at -2 mV, 0.3 uA flows into cout and 0.5 uA is drawn from vbp.
* ileak is mirrored onto vmem at 1:1, and 2.4 Gohm from vmem to vss adds 0.25 nA at 0.6 V, so the leak ratio
* reads 1.25 only when the hold point has vmem at 0.6 V. vdd draws 0.5 nA through 6.6 Gohm.
.subckt refractory vdd vss vbp cout vmem ileak spike

* Timer: charged at 1 uA while cout is high, up to vdd, and emptied in about 0.1 ns while cout is low.
* Let the charging current turn negative above vdd, because a current flat at zero there stalls the operating point.
Ctimer timer vss 0.1p
Rtimer timer vss 1e12
Bcharge vss timer I = 1u * 0.5 * (1 + tanh(1000 * (v(cout, vss) - v(vdd, vss) / 2))) * min((v(vdd, vss) - v(timer, vss)) / 0.01, 1)
Bempty timer vss I = 1m * v(timer, vss) * 0.5 * (1 - tanh(1000 * (v(cout, vss) - v(vdd, vss) / 2)))

* Reset: cout low OR timer below 1 V, from 0 to 1
Breset reset vss V = 1 - 0.25 * (1 + tanh(1000 * (v(cout, vss) - v(vdd, vss) / 2))) * (1 + tanh(1000 * (v(timer, vss) - 1)))

* Spike: constant currents up and down, tapering off within 10 mV of each rail
Rspike spike vss 1e9
Bspike vss spike I = v(reset, vss) * 176u * min(max((v(vdd, vss) - v(spike, vss)) / 0.01, 0), 1) - (1 - v(reset, vss)) * 264u * min(max(v(spike, vss) / 0.01, 0), 1)

* Reset switch onto -2 mV, the boost onto cout up to 0.1 V below vdd, and the draw on vbp
Bswitch vmem vss I = 1m * v(reset, vss) * (v(vmem, vss) + 0.002)
Bboost vdd cout I = 0.3u * v(reset, vss) * min(max((v(vdd, vss) - v(cout, vss)) / 0.1, 0), 1)
Bkick vbp vss I = 0.5u * v(reset, vss)

* Leak mirror, the resistor on vmem, and the idle current
Vsense ileak diode 0
Rdiode diode vss 1meg
Fleak vmem vss Vsense 1
Rvmem vmem vss 2.4e9
Rquiet vdd vss 6.6e9
.ends refractory
