v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Power-up: vdd, the supplies of ibias, ileak and the input, and vth ramp from 0 V in 10 us with 1 uA into ibias, 1 nA into ileak and the input into vmem flowing from time 0, weights and pre low, the stated maximum load on spike, and a case with the 1 uA input present at the operating point} 0 -140 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value="DC 0 PWL(0 0 10u $\{VOLTAGE:vdd\})" savecurrent=false}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l2 lab=0}
C {vsource.sym} 120 0 0 0 {name=Vfeed value="DC 0 PWL(0 0 10u $\{VOLTAGE:vdd\})" savecurrent=false}
C {lab_pin.sym} 120 -30 0 0 {name=l3 sig_type=std_logic lab=feed}
C {gnd.sym} 120 30 0 0 {name=l4 lab=0}
C {bsource.sym} 240 0 0 0 {name=Bbias VAR=I FUNC="1u * 0.5 * (1 + tanh((v(feed, ibias) - $\{VOLTAGE:headroom\}) / $\{VOLTAGE:knee\}))"}
C {lab_pin.sym} 240 -30 0 0 {name=l5 sig_type=std_logic lab=feed}
C {lab_pin.sym} 240 30 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {vsource.sym} 360 0 0 0 {name=Vleak_supply value="DC 0 PWL(0 0 10u $\{VOLTAGE:vdd\})" savecurrent=false}
C {lab_pin.sym} 360 -30 0 0 {name=l7 sig_type=std_logic lab=leak_supply}
C {gnd.sym} 360 30 0 0 {name=l8 lab=0}
C {bsource.sym} 480 0 0 0 {name=Bleak VAR=I FUNC="1n * 0.5 * (1 + tanh((v(leak_supply, ileak) - $\{VOLTAGE:headroom\}) / $\{VOLTAGE:knee\}))"}
C {lab_pin.sym} 480 -30 0 0 {name=l9 sig_type=std_logic lab=leak_supply}
C {lab_pin.sym} 480 30 0 0 {name=l10 sig_type=std_logic lab=ileak}
C {vsource.sym} 600 0 0 0 {name=Vinput_supply value="DC 0 PWL(0 0 10u $\{VOLTAGE:vdd\})" savecurrent=false}
C {lab_pin.sym} 600 -30 0 0 {name=l11 sig_type=std_logic lab=input_supply}
C {gnd.sym} 600 30 0 0 {name=l12 lab=0}
C {bsource.sym} 840 0 0 0 {name=Binput VAR=I FUNC="\{input_level\} * 1u * 0.5 * (1 + tanh((v(input_supply, vmem) - $\{VOLTAGE:headroom\}) / $\{VOLTAGE:knee\}))"}
C {lab_pin.sym} 840 -30 0 0 {name=l15 sig_type=std_logic lab=input_supply}
C {lab_pin.sym} 840 30 0 0 {name=l16 sig_type=std_logic lab=vmem}
C {vsource.sym} 960 0 0 0 {name=Vth value="DC 0 PWL(0 0 10u $\{VOLTAGE:vth\})" savecurrent=false}
C {lab_pin.sym} 960 -30 0 0 {name=l17 sig_type=std_logic lab=vth}
C {gnd.sym} 960 30 0 0 {name=l18 lab=0}
C {vsource.sym} 1080 0 0 0 {name=Vw3 value="DC 0" savecurrent=false}
C {lab_pin.sym} 1080 -30 0 0 {name=l19 sig_type=std_logic lab=w3}
C {gnd.sym} 1080 30 0 0 {name=l20 lab=0}
C {vsource.sym} 1200 0 0 0 {name=Vw2 value="DC 0" savecurrent=false}
C {lab_pin.sym} 1200 -30 0 0 {name=l21 sig_type=std_logic lab=w2}
C {gnd.sym} 1200 30 0 0 {name=l22 lab=0}
C {vsource.sym} 1320 0 0 0 {name=Vw1 value="DC 0" savecurrent=false}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 sig_type=std_logic lab=w1}
C {gnd.sym} 1320 30 0 0 {name=l24 lab=0}
C {vsource.sym} 1440 0 0 0 {name=Vw0 value="DC 0" savecurrent=false}
C {lab_pin.sym} 1440 -30 0 0 {name=l25 sig_type=std_logic lab=w0}
C {gnd.sym} 1440 30 0 0 {name=l26 lab=0}
C {vsource.sym} 1560 0 0 0 {name=Vpre value="DC 0" savecurrent=false}
C {lab_pin.sym} 1560 -30 0 0 {name=l27 sig_type=std_logic lab=pre}
C {gnd.sym} 1560 30 0 0 {name=l28 lab=0}
C {capa.sym} 1680 0 0 0 {name=Cspike m=1 value=200f}
C {lab_pin.sym} 1680 -30 0 0 {name=l29 sig_type=std_logic lab=spike}
C {gnd.sym} 1680 30 0 0 {name=l30 lab=0}
C {isource.sym} 1800 0 0 0 {name=Inoise value="DC 0 PWL(0 0 10n 0 11n $\{VOLTAGE:noise_peak\} 12n 0)"}
C {lab_pin.sym} 1800 -30 0 0 {name=l60 sig_type=std_logic lab=0}
C {lab_pin.sym} 1800 30 0 0 {name=l61 sig_type=std_logic lab=vmem}
C {dut_neuron.sym} 1920 0 0 0 {name=XDUT dut=neuron}
C {lab_pin.sym} 1880 -110 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -90 0 0 {name=l32 sig_type=std_logic lab=0}
C {lab_pin.sym} 1880 -70 0 0 {name=l33 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1880 -50 0 0 {name=l34 sig_type=std_logic lab=ileak}
C {lab_pin.sym} 1880 -30 0 0 {name=l35 sig_type=std_logic lab=vth}
C {lab_pin.sym} 1880 -10 0 0 {name=l36 sig_type=std_logic lab=vmem}
C {lab_pin.sym} 1880 10 0 0 {name=l37 sig_type=std_logic lab=w3}
C {lab_pin.sym} 1880 30 0 0 {name=l38 sig_type=std_logic lab=w2}
C {lab_pin.sym} 1880 50 0 0 {name=l39 sig_type=std_logic lab=w1}
C {lab_pin.sym} 1880 70 0 0 {name=l40 sig_type=std_logic lab=w0}
C {lab_pin.sym} 1880 90 0 0 {name=l41 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1880 110 0 0 {name=l42 sig_type=std_logic lab=spike}
C {code_shown.sym} 0 160 0 0 {name=control only_toplevel=false value="
.include $\{DUT_PATH\}
* Tighten reltol to 1e-5 and solve with KLU, as the rate bench does.
.option klu noopiter
.option reltol=1e-5

* Set the input by a parameter, changed for each case with alterparam and reset. A B source that reads its level
* from a node of its own ran the 10 nA case about ten times as slowly on the extracted neuron.
.param input_level=$\{VOLTAGE:level_10na\}
.control
let half = $\{VOLTAGE:half\}
let floor = $\{VOLTAGE:floor\}
let high = $\{VOLTAGE:vdd\}
let threshold = $\{VOLTAGE:vth\}
echo half = $&half
compose stops values $\{VOLTAGE:stop_10na\} $\{VOLTAGE:stop_1ua\} $\{VOLTAGE:stop_1ua_dc\}
compose steps values $\{VOLTAGE:step_10na\} $\{VOLTAGE:step_1ua\} $\{VOLTAGE:step_1ua_dc\}
compose levels values $\{VOLTAGE:level_10na\} $\{VOLTAGE:level_1ua\} $\{VOLTAGE:level_1ua_dc\}
compose ramp_ends values $\{VOLTAGE:ramp_10na\} $\{VOLTAGE:ramp_1ua\} $\{VOLTAGE:ramp_1ua_dc\}
let index = 0
foreach case 10na 1ua 1ua_dc
  let stop = stops[index]
  let step = steps[index]
  let level = levels[index]
  let ramp_end = ramp_ends[index]
  let index = index + 1
  alterparam input_level = $&level
  reset

  * Ramp every supply and vth from 0 V, or hold them at their values from the operating point on. Each source
  * in the dc case is flat over its first 10 us, because a PWL needs two points.
  if ramp_end gt 0
    alter @vdd[pwl] = [ 0 0 $&ramp_end $&high ]
    alter @vfeed[pwl] = [ 0 0 $&ramp_end $&high ]
    alter @vleak_supply[pwl] = [ 0 0 $&ramp_end $&high ]
    alter @vinput_supply[pwl] = [ 0 0 $&ramp_end $&high ]
    alter @vth[pwl] = [ 0 0 $&ramp_end $&threshold ]
  else
    alter @vdd[pwl] = [ 0 $&high 10u $&high ]
    alter @vfeed[pwl] = [ 0 $&high 10u $&high ]
    alter @vleak_supply[pwl] = [ 0 $&high 10u $&high ]
    alter @vinput_supply[pwl] = [ 0 $&high 10u $&high ]
    alter @vth[pwl] = [ 0 $&threshold 10u $&threshold ]
  end
  tran 1n $&stop 0 $&step

  * Print where the transient stopped, because ngspice can integrate short without an error.
  let last_time = time[length(time) - 1]
  echo stop_$case = $&last_time
  let points = length(time)

  * Find when vdd passes the floor below which the logic levels mean nothing
  if ramp_end gt 0
    meas tran powered_at when v(vdd)=$&floor rise=1
    let powered = powered_at
  else
    let powered = 0
  end

  * Read the first release: spike falls through half of the present vdd, once vdd has passed the floor.
  * A measure that finds no crossing is an error, so count the falls first.
  let held = v(spike) - v(vdd) / 2
  let on = held gt 0
  let powered_points = time ge powered
  let releases = (on[0,points - 2] gt on[1,points - 1]) * powered_points[1,points - 1]
  let release_count = mean(releases) * length(releases)
  if release_count ge 1
    meas tran release_time when held=0 fall=1 td=$&powered
    echo release_$case = $&release_time
  end

  * Count the rising crossings of vdd/2 by spike after the ramp ends
  let above = v(spike) gt half
  let after_points = time ge ramp_end
  let rises = (above[1,points - 1] gt above[0,points - 2]) * after_points[1,points - 1]
  let spikes = mean(rises) * length(rises)
  echo spikes_$case = $&spikes
  if spikes ge 1
    meas tran first_time when v(spike)=$&half rise=1 td=$&ramp_end
    meas tran last_time_spike when v(spike)=$&half rise=$&spikes td=$&ramp_end
    echo first_$case = $&first_time
    echo last_$case = $&last_time_spike
  end

  * Print vmem as the ramp ends and spike as the run ends
  meas tran vmem_ramp find v(vmem) at=$&ramp_end
  echo vmem_end_$case = $&vmem_ramp
  let spike_last = v(spike)[points - 1]
  echo spike_end_$case = $&spike_last
end
.endc
"}
