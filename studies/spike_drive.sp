Spike pin driven by the comparator's second stage alone
* A PMOS current source of 0.1 uA pulls the output up once the NMOS stage turns off, into 100 fF of
* tile wire and counter input. The study prints the time to vdd/2. The .lib line names the kit
* where it lies on this machine.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
Vdd vdd 0 3.3
Ibias bias 0 100n
XP1 bias bias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1
XP2 spike bias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1
XN1 spike gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1
Vgate gate 0 pulse(3.3 0 1u 10n 10n 5u 10u)
Cload spike 0 100f
.control
tran 5n 5u
meas tran t_half when v(spike)=1.65 rise=1
let delay_us = (t_half - 1u) * 1e6
echo delay_us = $&delay_us
.endc
.end
