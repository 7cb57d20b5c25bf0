v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Model against neuron: the extracted neuron and the Verilog-A model side by side, each with 1 uA into ibias and 1 nA into ileak from sources of its own, vth at 1.2 V, weights and pre low, the stated maximum load on spike, and 10 nA, 31.6 nA, 100 nA, 316 nA and 1 uA stepped into each vmem after the operating point} 0 -140 0 0 0.3 0.3 {}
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
C {isource.sym} 1560 0 0 0 {name=Iinput value="DC 0 PWL(0 0 1u 0 1.01u 10n)"}
C {lab_pin.sym} 1560 -30 0 0 {name=l26 sig_type=std_logic lab=0}
C {lab_pin.sym} 1560 30 0 0 {name=l27 sig_type=std_logic lab=vmem}
C {dut_neuron.sym} 1800 0 0 0 {name=XDUT dut=neuron}
C {lab_pin.sym} 1760 -110 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 -90 0 0 {name=l29 sig_type=std_logic lab=0}
C {lab_pin.sym} 1760 -70 0 0 {name=l30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1760 -50 0 0 {name=l31 sig_type=std_logic lab=ileak}
C {lab_pin.sym} 1760 -30 0 0 {name=l32 sig_type=std_logic lab=vth}
C {lab_pin.sym} 1760 -10 0 0 {name=l33 sig_type=std_logic lab=vmem}
C {lab_pin.sym} 1760 10 0 0 {name=l34 sig_type=std_logic lab=w3}
C {lab_pin.sym} 1760 30 0 0 {name=l35 sig_type=std_logic lab=w2}
C {lab_pin.sym} 1760 50 0 0 {name=l36 sig_type=std_logic lab=w1}
C {lab_pin.sym} 1760 70 0 0 {name=l37 sig_type=std_logic lab=w0}
C {lab_pin.sym} 1760 90 0 0 {name=l38 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1760 110 0 0 {name=l39 sig_type=std_logic lab=spike}
C {isource.sym} 240 300 0 0 {name=Ibias_model value="DC 1u"}
C {lab_pin.sym} 240 270 0 0 {name=l40 sig_type=std_logic lab=feed}
C {lab_pin.sym} 240 330 0 0 {name=l41 sig_type=std_logic lab=ibias_model}
C {isource.sym} 480 300 0 0 {name=Ileak_model value="DC 1n"}
C {lab_pin.sym} 480 270 0 0 {name=l42 sig_type=std_logic lab=leak_supply}
C {lab_pin.sym} 480 330 0 0 {name=l43 sig_type=std_logic lab=ileak_model}
C {capa.sym} 1320 300 0 0 {name=Cspike_model m=1 value=200f}
C {lab_pin.sym} 1320 270 0 0 {name=l44 sig_type=std_logic lab=spike_model}
C {gnd.sym} 1320 330 0 0 {name=l45 lab=0}
C {isource.sym} 1560 300 0 0 {name=Iinput_model value="DC 0 PWL(0 0 1u 0 1.01u 10n)"}
C {lab_pin.sym} 1560 270 0 0 {name=l46 sig_type=std_logic lab=0}
C {lab_pin.sym} 1560 330 0 0 {name=l47 sig_type=std_logic lab=vmem_model}
C {dut_neuron.sym} 1800 300 0 0 {name=XMODEL dut=neuron_model}
C {lab_pin.sym} 1760 190 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 210 0 0 {name=l49 sig_type=std_logic lab=0}
C {lab_pin.sym} 1760 230 0 0 {name=l50 sig_type=std_logic lab=ibias_model}
C {lab_pin.sym} 1760 250 0 0 {name=l51 sig_type=std_logic lab=ileak_model}
C {lab_pin.sym} 1760 270 0 0 {name=l52 sig_type=std_logic lab=vth}
C {lab_pin.sym} 1760 290 0 0 {name=l53 sig_type=std_logic lab=vmem_model}
C {lab_pin.sym} 1760 310 0 0 {name=l54 sig_type=std_logic lab=w3}
C {lab_pin.sym} 1760 330 0 0 {name=l55 sig_type=std_logic lab=w2}
C {lab_pin.sym} 1760 350 0 0 {name=l56 sig_type=std_logic lab=w1}
C {lab_pin.sym} 1760 370 0 0 {name=l57 sig_type=std_logic lab=w0}
C {lab_pin.sym} 1760 390 0 0 {name=l58 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1760 410 0 0 {name=l59 sig_type=std_logic lab=spike_model}
C {code_shown.sym} 0 460 0 0 {name=control only_toplevel=false value="
.include $\{DUT_PATH\}
.include $\{ROOT\}/va/params/$\{CORNER\}.spice
.include $\{ROOT\}/va/neuron_model.spice
* Solve with KLU and start each operating point at gmin stepping, and tighten reltol to 1e-5, as the rate bench does.
.option klu noopiter
.option reltol=1e-5
.control
pre_osdi $\{ROOT\}/build/va/neuron.osdi

* Step each input on at 1 us, after the operating point, because ngspice solves DC with Cmem open
* and an input present there drives vmem past vth.
compose currents values $\{VOLTAGE:current_10na\} $\{VOLTAGE:current_32na\} $\{VOLTAGE:current_100na\} $\{VOLTAGE:current_316na\} $\{VOLTAGE:current_1ua\}
compose stops values $\{VOLTAGE:stop_10na\} $\{VOLTAGE:stop_32na\} $\{VOLTAGE:stop_100na\} $\{VOLTAGE:stop_316na\} $\{VOLTAGE:stop_1ua\}
compose steps values $\{VOLTAGE:step_10na\} $\{VOLTAGE:step_32na\} $\{VOLTAGE:step_100na\} $\{VOLTAGE:step_316na\} $\{VOLTAGE:step_1ua\}
let half = $\{VOLTAGE:half\}
let index = 0
foreach case 10na 32na 100na 316na 1ua
  let current = currents[index]
  let stop = stops[index]
  let step = steps[index]
  let index = index + 1
  alter @iinput[pwl] = [ 0 0 1u 0 1.01u $&current ]
  alter @iinput_model[pwl] = [ 0 0 1u 0 1.01u $&current ]
  tran 1n $&stop 0 $&step

  * Print where the transient stopped, because ngspice can integrate short without an error.
  let last_time = time[length(time) - 1]
  echo stop_$case = $&last_time

  * Count the rising crossings of each spike through vdd/2, and read the first and the last.
  * A measure that finds no crossing is an error, so guard each.
  let above = v(spike) gt half
  let points = length(above)
  let rises = above[1,points - 1] gt above[0,points - 2]
  let spikes = mean(rises) * length(rises)
  echo spikes_neuron_$case = $&spikes
  if spikes ge 1
    meas tran first when v(spike)=$&half rise=1
    meas tran last when v(spike)=$&half rise=$&spikes
    echo first_neuron_$case = $&first
    echo last_neuron_$case = $&last
  end

  let above = v(spike_model) gt half
  let rises = above[1,points - 1] gt above[0,points - 2]
  let spikes = mean(rises) * length(rises)
  echo spikes_model_$case = $&spikes
  if spikes ge 1
    meas tran first when v(spike_model)=$&half rise=1
    meas tran last when v(spike_model)=$&half rise=$&spikes
    echo first_model_$case = $&first
    echo last_model_$case = $&last
  end
end
.endc
"}
