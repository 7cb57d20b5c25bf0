v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Synapse static current: 1 uA into ibias from its own supply, weights at 0, pre low, out held at 0.6 V} 0 -140 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value="DC $\{VOLTAGE:vdd\}" savecurrent=false}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l2 lab=0}
C {vsource.sym} 120 0 0 0 {name=Vfeed value="DC $\{VOLTAGE:vdd\}" savecurrent=false}
C {lab_pin.sym} 120 -30 0 0 {name=l3 sig_type=std_logic lab=feed}
C {gnd.sym} 120 30 0 0 {name=l4 lab=0}
C {isource.sym} 240 0 0 0 {name=Ibias value="DC 1u"}
C {lab_pin.sym} 240 -30 0 0 {name=l5 sig_type=std_logic lab=feed}
C {lab_pin.sym} 240 30 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {vsource.sym} 360 0 0 0 {name=Vhold value="DC $\{VOLTAGE:vout\}" savecurrent=false}
C {lab_pin.sym} 360 -30 0 0 {name=l7 sig_type=std_logic lab=out}
C {gnd.sym} 360 30 0 0 {name=l8 lab=0}
C {dut_synapse.sym} 600 0 0 0 {name=XDUT dut=synapse}
C {lab_pin.sym} 560 -90 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -70 0 0 {name=l10 sig_type=std_logic lab=0}
C {lab_pin.sym} 560 -50 0 0 {name=l11 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 560 -30 0 0 {name=l12 sig_type=std_logic lab=0}
C {lab_pin.sym} 560 -10 0 0 {name=l13 sig_type=std_logic lab=0}
C {lab_pin.sym} 560 10 0 0 {name=l14 sig_type=std_logic lab=0}
C {lab_pin.sym} 560 30 0 0 {name=l15 sig_type=std_logic lab=0}
C {lab_pin.sym} 560 50 0 0 {name=l16 sig_type=std_logic lab=0}
C {lab_pin.sym} 560 70 0 0 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 560 90 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {code_shown.sym} 0 120 0 0 {name=control only_toplevel=false value="
.include $\{DUT_PATH\}
.control
op

* Print the current into the vdd pin alone
let ivdd = -i(vdd)
echo ivdd = $&ivdd
.endc
"}
