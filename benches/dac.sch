v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Weight DAC on the neuron: 1 uA into ibias and 1 nA into ileak, each from a supply of its own, vth at 1.2 V, 200 fF on spike, pre high, vmem held at 0.6 V, the weights stepped through the 16 codes} 0 -140 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value="DC $\{VOLTAGE:vdd\}" savecurrent=false}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l2 lab=0}
C {vsource.sym} 120 0 0 0 {name=Vfeed value="DC $\{VOLTAGE:vdd\}" savecurrent=false}
C {lab_pin.sym} 120 -30 0 0 {name=l3 sig_type=std_logic lab=feed}
C {gnd.sym} 120 30 0 0 {name=l4 lab=0}
C {isource.sym} 240 0 0 0 {name=Ibias value="DC 1u"}
C {lab_pin.sym} 240 -30 0 0 {name=l5 sig_type=std_logic lab=feed}
C {lab_pin.sym} 240 30 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {vsource.sym} 360 0 0 0 {name=Vw3 value="DC 0" savecurrent=false}
C {lab_pin.sym} 360 -30 0 0 {name=l7 sig_type=std_logic lab=w3}
C {gnd.sym} 360 30 0 0 {name=l8 lab=0}
C {vsource.sym} 480 0 0 0 {name=Vw2 value="DC 0" savecurrent=false}
C {lab_pin.sym} 480 -30 0 0 {name=l9 sig_type=std_logic lab=w2}
C {gnd.sym} 480 30 0 0 {name=l10 lab=0}
C {vsource.sym} 600 0 0 0 {name=Vw1 value="DC 0" savecurrent=false}
C {lab_pin.sym} 600 -30 0 0 {name=l11 sig_type=std_logic lab=w1}
C {gnd.sym} 600 30 0 0 {name=l12 lab=0}
C {vsource.sym} 720 0 0 0 {name=Vw0 value="DC 0" savecurrent=false}
C {lab_pin.sym} 720 -30 0 0 {name=l13 sig_type=std_logic lab=w0}
C {gnd.sym} 720 30 0 0 {name=l14 lab=0}
C {vsource.sym} 840 0 0 0 {name=Vpre value="DC $\{VOLTAGE:vdd\}" savecurrent=false}
C {lab_pin.sym} 840 -30 0 0 {name=l15 sig_type=std_logic lab=pre}
C {gnd.sym} 840 30 0 0 {name=l16 lab=0}
C {vsource.sym} 960 0 0 0 {name=Vhold value="DC $\{VOLTAGE:vmem\}" savecurrent=false}
C {lab_pin.sym} 960 -30 0 0 {name=l17 sig_type=std_logic lab=vmem}
C {gnd.sym} 960 30 0 0 {name=l18 lab=0}
C {vsource.sym} 1080 0 0 0 {name=Vleak_supply value="DC $\{VOLTAGE:vdd\}" savecurrent=false}
C {lab_pin.sym} 1080 -30 0 0 {name=l19 sig_type=std_logic lab=leak_supply}
C {gnd.sym} 1080 30 0 0 {name=l20 lab=0}
C {isource.sym} 1200 0 0 0 {name=Ileak value="DC $\{VOLTAGE:ileak\}"}
C {lab_pin.sym} 1200 -30 0 0 {name=l21 sig_type=std_logic lab=leak_supply}
C {lab_pin.sym} 1200 30 0 0 {name=l22 sig_type=std_logic lab=ileak}
C {vsource.sym} 1320 0 0 0 {name=Vth value="DC 1.2" savecurrent=false}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 sig_type=std_logic lab=vth}
C {gnd.sym} 1320 30 0 0 {name=l24 lab=0}
C {capa.sym} 1440 0 0 0 {name=Cspike m=1 value=200f}
C {lab_pin.sym} 1440 -30 0 0 {name=l25 sig_type=std_logic lab=spike}
C {gnd.sym} 1440 30 0 0 {name=l26 lab=0}
C {dut_neuron.sym} 1680 0 0 0 {name=XDUT dut=neuron}
C {lab_pin.sym} 1640 -110 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 -90 0 0 {name=l28 sig_type=std_logic lab=0}
C {lab_pin.sym} 1640 -70 0 0 {name=l29 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1640 -50 0 0 {name=l30 sig_type=std_logic lab=ileak}
C {lab_pin.sym} 1640 -30 0 0 {name=l31 sig_type=std_logic lab=vth}
C {lab_pin.sym} 1640 -10 0 0 {name=l32 sig_type=std_logic lab=vmem}
C {lab_pin.sym} 1640 10 0 0 {name=l33 sig_type=std_logic lab=w3}
C {lab_pin.sym} 1640 30 0 0 {name=l34 sig_type=std_logic lab=w2}
C {lab_pin.sym} 1640 50 0 0 {name=l35 sig_type=std_logic lab=w1}
C {lab_pin.sym} 1640 70 0 0 {name=l36 sig_type=std_logic lab=w0}
C {lab_pin.sym} 1640 90 0 0 {name=l37 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1640 110 0 0 {name=l38 sig_type=std_logic lab=spike}
C {code_shown.sym} 0 160 0 0 {name=control only_toplevel=false value="
.include $\{DUT_PATH\}
* Solve with KLU and start each operating point at gmin stepping. On the extracted neuron's 8000 nodes KLU
* runs about three times as fast as the default solver, and every operating point of the neuron needs gmin
* stepping, so the direct iteration before it only costs time. On the extracted neuron at tt the static, dac,
* pulse, rate and kick figures agreed with the default solver's within 0.0003 LSB and 0.001 %.
.option klu noopiter
.control
* Step through the codes in one run, bit K of the code driving wK
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let value = $code
  let bit3 = floor(value / 8)
  let bit2 = floor(value / 4) - 2 * floor(value / 8)
  let bit1 = floor(value / 2) - 2 * floor(value / 4)
  let bit0 = value - 2 * floor(value / 2)
  alter vw3 dc = bit3 * $\{VOLTAGE:vdd\}
  alter vw2 dc = bit2 * $\{VOLTAGE:vdd\}
  alter vw1 dc = bit1 * $\{VOLTAGE:vdd\}
  alter vw0 dc = bit0 * $\{VOLTAGE:vdd\}
  op

  * Print the current delivered into the holding source
  let current = i(vhold)
  echo i$code = $&current
end
.endc
"}
