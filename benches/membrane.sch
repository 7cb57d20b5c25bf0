v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Membrane charge: 1 uA into ibias and 1 nA into ileak, each from its own supply, vth at 1.2 V, weights and pre low, the stated maximum load on spike, and vmem driven by a slow ramp from vss to just below vth} 0 -140 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value="DC $\{VOLTAGE:vdd\}" savecurrent=false}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l2 lab=0}
C {vsource.sym} 120 0 0 0 {name=Vfeed value="DC $\{VOLTAGE:vdd\}" savecurrent=false}
C {lab_pin.sym} 120 -30 0 0 {name=l3 sig_type=std_logic lab=feed}
C {gnd.sym} 120 30 0 0 {name=l4 lab=0}
C {isource.sym} 240 0 0 0 {name=Ibias value="DC 1u"}
C {lab_pin.sym} 240 -30 0 0 {name=l5 sig_type=std_logic lab=feed}
C {lab_pin.sym} 240 30 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {vsource.sym} 360 0 0 0 {name=Vleak_supply value="DC $\{VOLTAGE:vdd\}" savecurrent=false}
C {lab_pin.sym} 360 -30 0 0 {name=l7 sig_type=std_logic lab=leak_supply}
C {gnd.sym} 360 30 0 0 {name=l8 lab=0}
C {isource.sym} 480 0 0 0 {name=Ileak value="DC 1n"}
C {lab_pin.sym} 480 -30 0 0 {name=l9 sig_type=std_logic lab=leak_supply}
C {lab_pin.sym} 480 30 0 0 {name=l10 sig_type=std_logic lab=ileak}
C {vsource.sym} 600 0 0 0 {name=Vth value="DC $\{VOLTAGE:vth\}" savecurrent=false}
C {lab_pin.sym} 600 -30 0 0 {name=l11 sig_type=std_logic lab=vth}
C {gnd.sym} 600 30 0 0 {name=l12 lab=0}
C {vsource.sym} 720 0 0 0 {name=Vw3 value="DC 0" savecurrent=false}
C {lab_pin.sym} 720 -30 0 0 {name=l13 sig_type=std_logic lab=w3}
C {gnd.sym} 720 30 0 0 {name=l14 lab=0}
C {vsource.sym} 840 0 0 0 {name=Vw2 value="DC 0" savecurrent=false}
C {lab_pin.sym} 840 -30 0 0 {name=l15 sig_type=std_logic lab=w2}
C {gnd.sym} 840 30 0 0 {name=l16 lab=0}
C {vsource.sym} 960 0 0 0 {name=Vw1 value="DC 0" savecurrent=false}
C {lab_pin.sym} 960 -30 0 0 {name=l17 sig_type=std_logic lab=w1}
C {gnd.sym} 960 30 0 0 {name=l18 lab=0}
C {vsource.sym} 1080 0 0 0 {name=Vw0 value="DC 0" savecurrent=false}
C {lab_pin.sym} 1080 -30 0 0 {name=l19 sig_type=std_logic lab=w0}
C {gnd.sym} 1080 30 0 0 {name=l20 lab=0}
C {vsource.sym} 1200 0 0 0 {name=Vpre value="DC 0" savecurrent=false}
C {lab_pin.sym} 1200 -30 0 0 {name=l21 sig_type=std_logic lab=pre}
C {gnd.sym} 1200 30 0 0 {name=l22 lab=0}
C {capa.sym} 1320 0 0 0 {name=Cspike m=1 value=200f}
C {lab_pin.sym} 1320 -30 0 0 {name=l24 sig_type=std_logic lab=spike}
C {gnd.sym} 1320 30 0 0 {name=l25 lab=0}
C {vsource.sym} 1560 0 0 0 {name=Vramp value="DC 0 PWL(0 0 $\{VOLTAGE:start\} 0 $\{VOLTAGE:end\} $\{VOLTAGE:top\} $\{VOLTAGE:stop\} $\{VOLTAGE:top\})" savecurrent=false}
C {lab_pin.sym} 1560 -30 0 0 {name=l38 sig_type=std_logic lab=vmem}
C {gnd.sym} 1560 30 0 0 {name=l39 lab=0}
C {dut_neuron.sym} 1800 0 0 0 {name=XDUT dut=neuron}
C {lab_pin.sym} 1760 -110 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 -90 0 0 {name=l27 sig_type=std_logic lab=0}
C {lab_pin.sym} 1760 -70 0 0 {name=l28 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1760 -50 0 0 {name=l29 sig_type=std_logic lab=ileak}
C {lab_pin.sym} 1760 -30 0 0 {name=l30 sig_type=std_logic lab=vth}
C {lab_pin.sym} 1760 -10 0 0 {name=l31 sig_type=std_logic lab=vmem}
C {lab_pin.sym} 1760 10 0 0 {name=l32 sig_type=std_logic lab=w3}
C {lab_pin.sym} 1760 30 0 0 {name=l33 sig_type=std_logic lab=w2}
C {lab_pin.sym} 1760 50 0 0 {name=l34 sig_type=std_logic lab=w1}
C {lab_pin.sym} 1760 70 0 0 {name=l35 sig_type=std_logic lab=w0}
C {lab_pin.sym} 1760 90 0 0 {name=l36 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1760 110 0 0 {name=l37 sig_type=std_logic lab=spike}
C {code_shown.sym} 0 160 0 0 {name=control only_toplevel=false value="
.include $\{DUT_PATH\}
* Solve with KLU and start each operating point at gmin stepping, as the other neuron benches do, and integrate
* by gear, as the pulse bench does with vmem held by a source.
.option klu noopiter
.option reltol=1e-5 method=gear
.control
tran 1n $\{VOLTAGE:stop\} 0 $\{VOLTAGE:step\}

* Print where the transient stopped, because ngspice can integrate short without an error
let last_time = time[length(time) - 1]
echo stop = $&last_time

* Integrate the ramp's current over the whole ramp and over its last part, and read the current once vmem is held
meas tran whole integ i(vramp) from=$\{VOLTAGE:start\} to=$\{VOLTAGE:end\}
meas tran last_part integ i(vramp) from=$\{VOLTAGE:end_start\} to=$\{VOLTAGE:end\}
meas tran held find i(vramp) at=$\{VOLTAGE:hold_at\}
echo ramp_charge = $&whole
echo end_charge = $&last_part
echo hold_current = $&held

* Read the highest spike, which shows whether the reset switched on
meas tran peak max v(spike)
echo spike_peak = $&peak
.endc
"}
