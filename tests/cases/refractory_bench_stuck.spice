* Refractory stand-in with spike stuck low

* This is refractory_bench_ideal.spice with 1 Gohm in place of its spike driver, so that spike stays at
* vss. Its timer, reset, switch, boost, draw on vbp, leak and idle current are that file's.
.subckt refractory vdd vss vbp cout vmem ileak spike

* Timer: charged at 1 uA while cout is high, up to vdd, and emptied in about 0.1 ns while cout is low
Ctimer timer vss 0.1p
Rtimer timer vss 1e12
Bcharge vss timer I = 1u * 0.5 * (1 + tanh(1000 * (v(cout, vss) - v(vdd, vss) / 2))) * min((v(vdd, vss) - v(timer, vss)) / 0.01, 1)
Bempty timer vss I = 1m * v(timer, vss) * 0.5 * (1 - tanh(1000 * (v(cout, vss) - v(vdd, vss) / 2)))

* Reset: cout low OR timer below 1 V, from 0 to 1
Breset reset vss V = 1 - 0.25 * (1 + tanh(1000 * (v(cout, vss) - v(vdd, vss) / 2))) * (1 + tanh(1000 * (v(timer, vss) - 1)))

* Spike: held at vss
Rspike spike vss 1e9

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
