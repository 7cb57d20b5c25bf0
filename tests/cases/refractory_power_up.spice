* Reset path at power-up

* vdd ramps from 0 V while 1 uA holds vmem above vth.
.include ${HEADER}
.include ${COMPARATOR}
.include ${REFRACTORY}

* Supply ramp
Vdd vdd 0 PWL(0 0 10u {vdd})

* Bias from ten unit diodes
* The ideal source pulls vbp about 1 V below vss while vdd is near 0 V, where the neuron's reference mirror
* would hold it near vss.
Ibias vbp 0 DC 1u
XMbias vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1 mult=10 m=10

* Threshold and leak
Vth vth 0 DC 1.2
Ileak 0 ileak DC 1n

* Membrane
* ngspice solves its operating point with Cmem open, so the run starts from initial conditions (uic) with vmem
* at 1.7 V. The input source has no compliance, so vmem climbs past vdd until the comparator can trip.
Iin 0 vmem DC 1u
XCmem vmem 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
.ic v(vmem)=1.7

* Loads
Ccout cout 0 20f
Cspike spike 0 200f

* Comparator and reset path, joined as in the neuron
Xcomparator vdd 0 vbp vmem vth cout comparator
Xrefractory vdd 0 vbp cout vmem ileak spike refractory

.control
set wr_singlescale
set wr_vecnames

* Cap the step at 1 ns, so that the test's 10 ns gate window holds several samples.
tran 1n 20u 0 1n uic
wrdata power_up.txt v(vdd) v(cout) v(xrefractory.reset)
.endc
.end
