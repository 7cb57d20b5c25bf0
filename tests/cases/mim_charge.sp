MIM charged at 1 uA
* The slope between 0.2 V and 0.8 V gives the capacitance; the transient stops at 1 us.
Iin 0 top 1u
X1 top 0 mim_22u
.ic v(top)=0
.control
tran 1n 1u uic
meas tran t_low when v(top)=0.2
meas tran t_high when v(top)=0.8
let cap_pf = 1e-6 * (t_high - t_low) / 0.6 * 1e12
echo cap_pf = $&cap_pf
.endc
.end
