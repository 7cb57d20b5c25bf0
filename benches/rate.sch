v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Firing rate: 1 uA into ibias and 1 nA into ileak, each from its own supply, vth at 1.2 V, weights and pre low, the stated maximum load on spike, and 10 nA, 100 nA and 1 uA stepped into vmem after the operating point} 0 -140 0 0 0.3 0.3 {}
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
C {code_shown.sym} 0 160 0 0 {name=control only_toplevel=false value="
.include $\{DUT_PATH\}
* Tighten reltol to 1e-5. At the default, the period at 100 nA moved by 3.4 % between maximum steps of 100 and 50 ns.
* At 1e-5 the schematic neuron at tt gave periods of 144.877, 13.8352 and 1.77330 us at 10 nA, 100 nA and 1 uA,
* and with every maximum step halved (step_scale 0.5) 144.879, 13.8356 and 1.77329 us, within 0.003 %.
* Solve with KLU and start each operating point at gmin stepping. On the extracted neuron's 8000 nodes KLU
* runs about three times as fast as the default solver, and every operating point of the neuron needs gmin
* stepping, so the direct iteration before it only costs time. On the extracted neuron at tt the static, dac,
* pulse, rate and kick figures agreed with the default solver's within 0.0003 LSB and 0.001 %.
.option klu noopiter
.option reltol=1e-5
.control
* Step each input on at 1 us, after the operating point, because ngspice solves DC with Cmem open
* and an input present there drives vmem past vth.
compose stops values $\{VOLTAGE:stop_10na\} $\{VOLTAGE:stop_100na\} $\{VOLTAGE:stop_1ua\}
compose steps values $\{VOLTAGE:step_10na\} $\{VOLTAGE:step_100na\} $\{VOLTAGE:step_1ua\}
let half = $\{VOLTAGE:half\}
let index = 0
foreach case 10na 100na 1ua
  let current = $case
  let stop = stops[index]
  let step = steps[index]
  let index = index + 1
  alter @iinput[pwl] = [ 0 0 1u 0 1.01u $&current ]
  tran 1n $&stop 0 $&step

  * Print where the transient stopped, because ngspice can integrate short without an error.
  let last_time = time[length(time) - 1]
  echo stop_$case = $&last_time

  * Count the rising crossings of spike through vdd/2
  let above = v(spike) gt half
  let points = length(above)
  let rises = above[1,points - 1] gt above[0,points - 2]
  let spikes = mean(rises) * length(rises)
  echo spikes_$case = $&spikes

  * Read the first and last rising crossings. A measure that finds no crossing is an error, so guard each.
  if spikes ge 1
    meas tran first when v(spike)=$&half rise=1
    meas tran last when v(spike)=$&half rise=$&spikes
    echo first_$case = $&first
    echo last_$case = $&last
  end

  * Average the width at vdd/2 of every whole reset pulse of the 1 uA run, the third
  if index = 3
    let falls = above[0,points - 2] gt above[1,points - 1]
    let pulses = mean(falls) * length(falls)
    echo pulses_$case = $&pulses
    let widths = 0
    let pulse = 1
    while pulse le pulses
      meas tran width trig v(spike) val=$&half rise=$&pulse targ v(spike) val=$&half fall=$&pulse
      let widths = widths + width
      let pulse = pulse + 1
    end
    if pulses ge 1
      let mean_width = widths / pulses
      echo width_$case = $&mean_width
    end

    * Average the vdd current over the whole periods between the first and last spikes, positive into vdd
    if spikes ge 2
      meas tran supply_mean avg i(Vdd) from=$&first to=$&last
      let supply = -supply_mean
      echo supply_$case = $&supply
    end
  end
end
.endc
"}
