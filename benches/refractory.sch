v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Refractory: vbp from ten PMOS unit diodes at 1 uA on their own supply, cout pulled low for 300 ns against a 0.1 uA unit load, vmem on the membrane MIM precharged above vth, 1 nA into ileak, the stated maximum load on spike, and then vmem held at 0.6 V for the leak} 0 -140 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value="DC $\{VOLTAGE:vdd\}" savecurrent=false}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l2 lab=0}
C {vsource.sym} 120 0 0 0 {name=Vbias_supply value="DC $\{VOLTAGE:vdd\}" savecurrent=false}
C {lab_pin.sym} 120 -30 0 0 {name=l3 sig_type=std_logic lab=bias_supply}
C {gnd.sym} 120 30 0 0 {name=l4 lab=0}
C {isource.sym} 240 0 0 0 {name=Ibias value="DC 1u"}
C {lab_pin.sym} 240 -30 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {gnd.sym} 240 30 0 0 {name=l6 lab=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 0 0 0 {name=Mbias L=13.3 W=0.75 nf=1 mult=10 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l7 sig_type=std_logic lab=bias_supply}
C {lab_pin.sym} 400 0 0 1 {name=l8 sig_type=std_logic lab=bias_supply}
C {lab_pin.sym} 360 0 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 400 30 0 1 {name=l10 sig_type=std_logic lab=vbp}
C {vsource.sym} 500 0 0 0 {name=Vload_supply value="DC $\{VOLTAGE:vdd\}" savecurrent=false}
C {lab_pin.sym} 500 -30 0 0 {name=l11 sig_type=std_logic lab=load_supply}
C {gnd.sym} 500 30 0 0 {name=l12 lab=0}
C {isource.sym} 620 0 0 0 {name=Iload value="DC 0.1u"}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=load_gate}
C {gnd.sym} 620 30 0 0 {name=l14 lab=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 0 0 0 {name=Mload_diode L=13.3 W=0.75 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l15 sig_type=std_logic lab=load_supply}
C {lab_pin.sym} 780 0 0 1 {name=l16 sig_type=std_logic lab=load_supply}
C {lab_pin.sym} 740 0 0 0 {name=l17 sig_type=std_logic lab=load_gate}
C {lab_pin.sym} 780 30 0 1 {name=l18 sig_type=std_logic lab=load_gate}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 0 0 0 {name=Mload L=13.3 W=0.75 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l19 sig_type=std_logic lab=load_supply}
C {lab_pin.sym} 920 0 0 1 {name=l20 sig_type=std_logic lab=load_supply}
C {lab_pin.sym} 880 0 0 0 {name=l21 sig_type=std_logic lab=load_gate}
C {lab_pin.sym} 920 30 0 1 {name=l22 sig_type=std_logic lab=load_drain}
C {vsource.sym} 1020 0 0 0 {name=Vload_sense value=0 savecurrent=false}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 sig_type=std_logic lab=load_drain}
C {lab_pin.sym} 1020 30 0 0 {name=l24 sig_type=std_logic lab=cout}
C {capa.sym} 1140 0 0 0 {name=Ccout m=1 value=20f}
C {lab_pin.sym} 1140 -30 0 0 {name=l25 sig_type=std_logic lab=cout}
C {gnd.sym} 1140 30 0 0 {name=l26 lab=0}
C {vsource.sym} 0 300 0 0 {name=Vpull value="DC 0 PULSE(0 $\{VOLTAGE:vdd\} 1u 2n 2n 298n 10u)" savecurrent=false}
C {lab_pin.sym} 0 270 0 0 {name=l27 sig_type=std_logic lab=pull}
C {gnd.sym} 0 330 0 0 {name=l28 lab=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 300 0 0 {name=Mpull L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 160 270 0 1 {name=l29 sig_type=std_logic lab=pull_drain}
C {lab_pin.sym} 120 300 0 0 {name=l30 sig_type=std_logic lab=pull}
C {lab_pin.sym} 160 300 0 1 {name=l31 sig_type=std_logic lab=0}
C {lab_pin.sym} 160 330 0 1 {name=l32 sig_type=std_logic lab=0}
C {vsource.sym} 260 300 0 0 {name=Vpull_sense value=0 savecurrent=false}
C {lab_pin.sym} 260 270 0 0 {name=l33 sig_type=std_logic lab=cout}
C {lab_pin.sym} 260 330 0 0 {name=l34 sig_type=std_logic lab=pull_drain}
C {vsource.sym} 380 300 0 0 {name=Vleak_supply value="DC $\{VOLTAGE:vdd\}" savecurrent=false}
C {lab_pin.sym} 380 270 0 0 {name=l35 sig_type=std_logic lab=leak_supply}
C {gnd.sym} 380 330 0 0 {name=l36 lab=0}
C {isource.sym} 500 300 0 0 {name=Ileak value="DC 1n"}
C {lab_pin.sym} 500 270 0 0 {name=l37 sig_type=std_logic lab=leak_supply}
C {lab_pin.sym} 500 330 0 0 {name=l38 sig_type=std_logic lab=ileak}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 300 0 0 {name=Cmem W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l39 sig_type=std_logic lab=vmem}
C {gnd.sym} 620 330 0 0 {name=l40 lab=0}
C {vsource.sym} 740 300 0 0 {name=Vhold value="DC $\{VOLTAGE:hold\}" savecurrent=false}
C {lab_pin.sym} 740 270 0 0 {name=l41 sig_type=std_logic lab=hold}
C {gnd.sym} 740 330 0 0 {name=l42 lab=0}
C {res.sym} 860 300 0 0 {name=Rhold value=1e15 footprint=1206 device=resistor m=1}
C {lab_pin.sym} 860 270 0 0 {name=l43 sig_type=std_logic lab=hold}
C {lab_pin.sym} 860 330 0 0 {name=l44 sig_type=std_logic lab=vmem}
C {capa.sym} 980 300 0 0 {name=Cspike m=1 value=200f}
C {lab_pin.sym} 980 270 0 0 {name=l45 sig_type=std_logic lab=spike}
C {gnd.sym} 980 330 0 0 {name=l46 lab=0}
C {dut_refractory.sym} 1400 150 0 0 {name=XDUT dut=refractory}
C {lab_pin.sym} 1360 90 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 110 0 0 {name=l48 sig_type=std_logic lab=0}
C {lab_pin.sym} 1360 130 0 0 {name=l49 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1360 150 0 0 {name=l50 sig_type=std_logic lab=cout}
C {lab_pin.sym} 1360 170 0 0 {name=l51 sig_type=std_logic lab=vmem}
C {lab_pin.sym} 1360 190 0 0 {name=l52 sig_type=std_logic lab=ileak}
C {lab_pin.sym} 1360 210 0 0 {name=l53 sig_type=std_logic lab=spike}
C {code_shown.sym} 0 420 0 0 {name=control only_toplevel=false value="
.include $\{DUT_PATH\}
* Precharge vmem for the transient's operating point. An op ignores .ic, so the hold point does not see it.
.ic v(vmem)=$\{VOLTAGE:precharge\}
.control
* Guard each measure and print an Error line that names the figure, which the engine refuses,
* because a meas that never crosses names only its raw value. Echo drops commas, so spaces part the names.

* Run the transient from the operating point. The hold stays behind 1e15 ohm, where it carries under 2 fA
* against the 1 nA leak, and drops to 1 ohm for the hold point after the transient.
tran 0.1n 3u 0 0.1n

* Check that the operating point held vmem at the precharge. An operating point that fails to converge
* leaves ngspice's last guess with no error, and the .ic line then does not hold.
let start = v(vmem)[0]
if abs(start - $\{VOLTAGE:precharge\}) gt 1m
  echo Error: refractory_ns reset_residue_mv spike_rise_ns spike_fall_ns boost_restore_ns boost_ua load_ua vbp_kick_mv: the operating point left vmem at $&start V instead of the precharge of $\{VOLTAGE:precharge\} V
end

* Print where the transient stopped, because ngspice can integrate short without an error.
let last = time[length(time) - 1]
echo stop = $&last
if last lt 3u * (1 - 1e-9)
  echo Error: refractory_ns reset_residue_mv spike_rise_ns spike_fall_ns boost_restore_ns boost_ua load_ua vbp_kick_mv: the transient stopped at $&last s, before 3 us
else
  * Read the first rise of spike
  if (v(spike)[0] lt $\{VOLTAGE:low\}) and (vecmax(v(spike)) gt $\{VOLTAGE:high\})
    meas tran spike_rise_start when v(spike)=$\{VOLTAGE:low\} rise=1
    meas tran spike_rise_end when v(spike)=$\{VOLTAGE:high\} rise=1
  else
    echo Error: spike_rise_ns: spike never rose from below 10 percent to above 90 percent of vdd
  end

  * Read the release of the pull-down and the rise of cout after it
  meas tran release when v(pull)=$\{VOLTAGE:half\} fall=1
  if (vecmin(v(cout)) lt $\{VOLTAGE:half\}) and (v(cout)[length(v(cout)) - 1] gt $\{VOLTAGE:half\})
    meas tran cout_rise when v(cout)=$\{VOLTAGE:half\} rise=1
  else
    echo Error: refractory_ns boost_restore_ns: cout never fell below vdd/2 and rose back through it
  end

  * Read the first fall of spike, and vmem 20 ns after it
  if (vecmax(v(spike)) gt $\{VOLTAGE:high\}) and (v(spike)[length(v(spike)) - 1] lt $\{VOLTAGE:low\})
    meas tran spike_fall_start when v(spike)=$\{VOLTAGE:high\} fall=1
    meas tran spike_fall when v(spike)=$\{VOLTAGE:half\} fall=1
    meas tran spike_fall_end when v(spike)=$\{VOLTAGE:low\} fall=1
    let residue_time = spike_fall + 20n
    if residue_time lt last
      meas tran residue find v(vmem) at=$&residue_time
    else
      echo Error: reset_residue_mv: the transient ended within 20 ns of spike falling through vdd/2
    end
  else
    echo Error: spike_fall_ns refractory_ns reset_residue_mv: spike never fell from above 90 percent to below 10 percent of vdd
  end

  * Average the pull-down and load currents over the last 100 ns that the pull-down holds cout low.
  * Echo each average, because meas prints its window on the same line, which the engine does not read.
  meas tran pull_average avg i(vpull_sense) from=1.2u to=1.3u
  meas tran load_average avg i(vload_sense) from=1.2u to=1.3u
  echo pull_current = $&pull_average
  echo load_current = $&load_average

  * Take vbp's largest rise and fall from its value as the pull-down's gate starts to rise
  meas tran vbp_before find v(vbp) at=1u
  meas tran vbp_high max v(vbp) from=1u to=3u
  meas tran vbp_low min v(vbp) from=1u to=3u
  let vbp_rise = vbp_high - vbp_before
  let vbp_fall = vbp_before - vbp_low
  echo vbp_rise = $&vbp_rise
  echo vbp_fall = $&vbp_fall
end

* Hold vmem at 0.6 V through 1 ohm for the operating point of the leak and the idle current
alter rhold = 1
op
let held = v(vmem)
if abs(held - $\{VOLTAGE:hold\}) gt 1m
  echo Error: leak_ratio ivdd_idle_na: the hold point has vmem at $&held V instead of $\{VOLTAGE:hold\} V
end
let hold_current = -i(vhold)
let leak_current = -i(vleak_supply)
let ivdd = -i(vdd)
echo hold_current = $&hold_current
echo leak_current = $&leak_current
echo ivdd = $&ivdd
.endc
"}
