v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Kick of the reset on the synapse: 1 uA into ibias and 1 nA into ileak, each from its own supply, vth at 1.2 V, weights at code 15, the stated maximum load on spike, a forced spike, and a 400 ns pre pulse as the reset ends or 5 us later, against pre held low and a known charge} 0 -140 0 0 0.3 0.3 {}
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
C {vsource.sym} 720 0 0 0 {name=Vw3 value="DC $\{VOLTAGE:vdd\}" savecurrent=false}
C {lab_pin.sym} 720 -30 0 0 {name=l13 sig_type=std_logic lab=w3}
C {gnd.sym} 720 30 0 0 {name=l14 lab=0}
C {vsource.sym} 840 0 0 0 {name=Vw2 value="DC $\{VOLTAGE:vdd\}" savecurrent=false}
C {lab_pin.sym} 840 -30 0 0 {name=l15 sig_type=std_logic lab=w2}
C {gnd.sym} 840 30 0 0 {name=l16 lab=0}
C {vsource.sym} 960 0 0 0 {name=Vw1 value="DC $\{VOLTAGE:vdd\}" savecurrent=false}
C {lab_pin.sym} 960 -30 0 0 {name=l17 sig_type=std_logic lab=w1}
C {gnd.sym} 960 30 0 0 {name=l18 lab=0}
C {vsource.sym} 1080 0 0 0 {name=Vw0 value="DC $\{VOLTAGE:vdd\}" savecurrent=false}
C {lab_pin.sym} 1080 -30 0 0 {name=l19 sig_type=std_logic lab=w0}
C {gnd.sym} 1080 30 0 0 {name=l20 lab=0}
C {vsource.sym} 1200 0 0 0 {name=Vpre value="DC 0 PULSE(0 0 1 2n 2n 398n 1)" savecurrent=false}
C {lab_pin.sym} 1200 -30 0 0 {name=l21 sig_type=std_logic lab=pre}
C {gnd.sym} 1200 30 0 0 {name=l22 lab=0}
C {capa.sym} 1320 0 0 0 {name=Cspike m=1 value=200f}
C {lab_pin.sym} 1320 -30 0 0 {name=l24 sig_type=std_logic lab=spike}
C {gnd.sym} 1320 30 0 0 {name=l25 lab=0}
C {isource.sym} 1560 0 0 0 {name=Ikick value="DC 0 PWL(0 0 1u 0 1.002u 10u 1.2u 10u 1.202u 0)"}
C {lab_pin.sym} 1560 -30 0 0 {name=l26 sig_type=std_logic lab=0}
C {lab_pin.sym} 1560 30 0 0 {name=l27 sig_type=std_logic lab=vmem}
C {isource.sym} 1680 0 0 0 {name=Icalibrate value="DC 0 PULSE(0 0 1 2n 2n 398n 1)"}
C {lab_pin.sym} 1680 -30 0 0 {name=l28 sig_type=std_logic lab=0}
C {lab_pin.sym} 1680 30 0 0 {name=l29 sig_type=std_logic lab=vmem}
C {dut_neuron.sym} 1800 0 0 0 {name=XDUT dut=neuron}
C {lab_pin.sym} 1760 -110 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 -90 0 0 {name=l31 sig_type=std_logic lab=0}
C {lab_pin.sym} 1760 -70 0 0 {name=l32 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1760 -50 0 0 {name=l33 sig_type=std_logic lab=ileak}
C {lab_pin.sym} 1760 -30 0 0 {name=l34 sig_type=std_logic lab=vth}
C {lab_pin.sym} 1760 -10 0 0 {name=l35 sig_type=std_logic lab=vmem}
C {lab_pin.sym} 1760 10 0 0 {name=l36 sig_type=std_logic lab=w3}
C {lab_pin.sym} 1760 30 0 0 {name=l37 sig_type=std_logic lab=w2}
C {lab_pin.sym} 1760 50 0 0 {name=l38 sig_type=std_logic lab=w1}
C {lab_pin.sym} 1760 70 0 0 {name=l39 sig_type=std_logic lab=w0}
C {lab_pin.sym} 1760 90 0 0 {name=l40 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1760 110 0 0 {name=l41 sig_type=std_logic lab=spike}
C {code_shown.sym} 0 160 0 0 {name=control only_toplevel=false value="
.include $\{DUT_PATH\}
* Tighten reltol to 1e-5 and integrate by gear, as the pulse bench does.
* Solve with KLU and start each operating point at gmin stepping. On the extracted neuron's 8000 nodes KLU
* runs about three times as fast as the default solver, and every operating point of the neuron needs gmin
* stepping, so the direct iteration before it only costs time. On the extracted neuron at tt the static, dac,
* pulse, rate and kick figures agreed with the default solver's within 0.0003 LSB and 0.001 %.
.option klu noopiter
.option reltol=1e-5 method=gear
.control
let half = $\{VOLTAGE:half\}
let high = $\{VOLTAGE:vdd\}

* Run with pre held low, and find where the reset ends, at spike falling through vdd/2.
* Ikick forces the spike with 10 uA for 200 ns from 1 us, after the operating point. Its 2 pC lifts vmem past vth
* at every corner, because Cmem is at most 1.124 pF.
* Keep that time in a variable, because each transient's vectors vanish with the next one.
tran 1n $\{VOLTAGE:stop\} 0 $\{VOLTAGE:step\}
if vecmax(v(spike)) gt half
  meas tran spike_fall when v(spike)=$&half fall=1
  set placed = $&spike_fall
  echo reset_end = $placed
else
  echo Error: charge_difference_lsb charge_after_reset_lsb charge_at_rest_lsb: the forced spike never came
end

* Run with pre low, pre pulsed as the reset ends, pre pulsed 5 us later, and a known charge 5 us later.
* The pulse's 50 % points lie 400 ns apart, 398 ns flat plus half of each 2 ns edge, and its rise is centred on
* where it starts. Control strings do not compare in ngspice, so a number picks the run.
foreach run 0 1 2 3
  let after_pulse = $placed - 1n
  let rest_pulse = $placed + $\{VOLTAGE:later\} - 1n
  if $run = 0
    set name = low
  end
  if $run = 1
    set name = after
    alter @vpre[pulse] = [ 0 $&high $&after_pulse 2n 2n 398n 1 ]
  end
  if $run = 2
    set name = rest
    alter @vpre[pulse] = [ 0 $&high $&rest_pulse 2n 2n 398n 1 ]
  end
  if $run = 3
    set name = calibrate
    alter @vpre[pulse] = [ 0 0 1 2n 2n 398n 1 ]
    alter @icalibrate[pulse] = [ 0 $\{VOLTAGE:calibration\} $&rest_pulse 2n 2n 398n 1 ]
  end
  if $run gt 0
    tran 1n $\{VOLTAGE:stop\} 0 $\{VOLTAGE:step\}
  end

  * Place each window from 100 ns before its pulse to 3 us after it starts
  let reset_time = $placed
  let after_start = reset_time - 100n
  let after_end = reset_time + 3u
  let rest_pulse = reset_time + $\{VOLTAGE:later\} - 1n
  let rest_start = reset_time + $\{VOLTAGE:later\} - 100n
  let rest_end = reset_time + $\{VOLTAGE:later\} + 3u

  * Print where the transient stopped, and how many spikes came
  let last_time = time[length(time) - 1]
  echo stop_$name = $&last_time
  let above = v(spike) gt half
  let points = length(above)
  let rises = above[1,points - 1] gt above[0,points - 2]
  let spikes = mean(rises) * length(rises)
  echo spikes_$name = $&spikes

  * Read vmem's rise over both windows, and its highest point from each pulse's start to its window's end
  if rest_end lt last_time
    meas tran after_first find v(vmem) at=$&after_start
    meas tran after_second find v(vmem) at=$&after_end
    meas tran rest_first find v(vmem) at=$&rest_start
    meas tran rest_second find v(vmem) at=$&rest_end
    meas tran after_peak max v(vmem) from=$&reset_time to=$&after_end
    meas tran rest_peak max v(vmem) from=$&rest_pulse to=$&rest_end
    let after_rise = after_second - after_first
    let rest_rise = rest_second - rest_first
    echo after_rise_$name = $&after_rise
    echo rest_rise_$name = $&rest_rise
    echo after_peak_$name = $&after_peak
    echo rest_peak_$name = $&rest_peak
  else
    echo Error: charge_difference_lsb charge_after_reset_lsb charge_at_rest_lsb: the window 5 us later ends past the transient
  end
end
.endc
"}
