v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference mirror: 1 uA into the diode, output held at the bias branch's voltage} 0 -120 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value="DC $\{VOLTAGE:vdd\}" savecurrent=false}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l2 lab=0}
C {isource.sym} 120 0 0 0 {name=Iin value="DC 1u"}
C {lab_pin.sym} 120 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 30 0 0 {name=l4 sig_type=std_logic lab=feed}
C {vsource.sym} 240 0 0 0 {name=Vsense value=0 savecurrent=false}
C {lab_pin.sym} 240 -30 0 0 {name=l5 sig_type=std_logic lab=feed}
C {lab_pin.sym} 240 30 0 0 {name=l6 sig_type=std_logic lab=in}
C {vsource.sym} 360 0 0 0 {name=Vhold value="DC $\{VOLTAGE:vout\}" savecurrent=false}
C {lab_pin.sym} 360 -30 0 0 {name=l7 sig_type=std_logic lab=out}
C {gnd.sym} 360 30 0 0 {name=l8 lab=0}
C {dut_mirror.sym} 560 0 0 0 {name=XDUT dut=mirror_ref}
C {lab_pin.sym} 520 -20 0 0 {name=l9 sig_type=std_logic lab=in}
C {lab_pin.sym} 520 0 0 0 {name=l10 sig_type=std_logic lab=out}
C {lab_pin.sym} 520 20 0 0 {name=l11 sig_type=std_logic lab=0}
C {code_shown.sym} 0 100 0 0 {name=control only_toplevel=false value="
.include $\{DUT_PATH\}
.control
op
let iin = i(vsense)
let iout = -i(vhold)
echo iin = $&iin
echo iout = $&iout
.endc
"}
