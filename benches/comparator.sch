v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Threshold comparator: vbp from ten PMOS unit diodes at 1 uA, 20 fF on out, vmem swept and ramped through vth} 0 -140 0 0 0.3 0.3 {}
N 480 0 460 0 {lab=vbp}
N 460 0 460 60 {lab=vbp}
N 460 60 520 60 {lab=vbp}
N 520 30 520 60 {lab=vbp}
C {vsource.sym} 0 0 0 0 {name=Vdd value="DC $\{VOLTAGE:vdd\}" savecurrent=false}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l2 lab=0}
C {vsource.sym} 120 0 0 0 {name=Vth value="DC $\{VOLTAGE:vth\}" savecurrent=false}
C {lab_pin.sym} 120 -30 0 0 {name=l3 sig_type=std_logic lab=vth}
C {gnd.sym} 120 30 0 0 {name=l4 lab=0}
C {vsource.sym} 240 0 0 0 {name=Vmem value="DC 0 PWL(0 0 \{settle\} 0 \{ramp_end\} \{ramp_top\} \{step_back\} \{ramp_top\} \{step_end\} 0)" savecurrent=false}
C {lab_pin.sym} 240 -30 0 0 {name=l5 sig_type=std_logic lab=vmem}
C {gnd.sym} 240 30 0 0 {name=l6 lab=0}
C {isource.sym} 360 0 0 0 {name=Ibias value="DC 1u"}
C {lab_pin.sym} 360 -30 0 0 {name=l7 sig_type=std_logic lab=vbp}
C {gnd.sym} 360 30 0 0 {name=l8 lab=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 0 0 0 {name=Mbias L=13.3 W=0.75 nf=1 mult=10 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 60 0 0 {name=l11 sig_type=std_logic lab=vbp}
C {capa.sym} 620 0 0 0 {name=Cload m=1 value=20f}
C {lab_pin.sym} 620 -30 0 0 {name=l12 sig_type=std_logic lab=out}
C {gnd.sym} 620 30 0 0 {name=l13 lab=0}
C {dut_comparator.sym} 800 0 0 0 {name=XDUT dut=comparator}
C {lab_pin.sym} 760 -50 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 -30 0 0 {name=l15 sig_type=std_logic lab=0}
C {lab_pin.sym} 760 -10 0 0 {name=l16 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 760 10 0 0 {name=l17 sig_type=std_logic lab=vmem}
C {lab_pin.sym} 760 30 0 0 {name=l18 sig_type=std_logic lab=vth}
C {lab_pin.sym} 760 50 0 0 {name=l19 sig_type=std_logic lab=out}
C {code_shown.sym} 0 120 0 0 {name=control only_toplevel=false value="
.include $\{DUT_PATH\}
* Ramp vmem at 1 V/us from 0 V to ramp_top, hold it, then step it back to 0 V.
.param ramp_top=$\{VOLTAGE:ramp_top\} settle=2u hold=1.5u
.param ramp_end=\{settle + ramp_top * 1u\} step_back=\{ramp_end + hold\} step_end=\{step_back + 1n\}
.csparam tran_stop=\{step_back + 2u\}
.control
* Guard each measure of out and print an Error line that names the figure, which the engine refuses,
* because a meas that never crosses names only its raw value.
echo vth = $\{VOLTAGE:vth\}

* Sweep vmem up through vth in 1 mV steps, then in 0.1 mV steps 2 mV either side of the trip,
* which gives the trip of a 0.1 mV sweep over the whole span in a tenth of its time.
dc Vmem $\{VOLTAGE:sweep_low\} $\{VOLTAGE:sweep_high\} 1m
if (v(out)[0] gt $\{VOLTAGE:half\}) and (v(out)[length(v(out)) - 1] lt $\{VOLTAGE:half\})
  meas dc coarse_up when v(out)=$\{VOLTAGE:half\} fall=1
  let fine_low = coarse_up - 2m
  let fine_high = coarse_up + 2m
  dc Vmem $&fine_low $&fine_high 0.1m
  meas dc trip_up when v(out)=$\{VOLTAGE:half\} fall=1
else
  echo Error: offset_mv: the upward sweep of vmem never tripped as out never fell through vdd/2
end

* Sweep vmem down through vth the same way
dc Vmem $\{VOLTAGE:sweep_high\} $\{VOLTAGE:sweep_low\} -1m
if (v(out)[0] lt $\{VOLTAGE:half\}) and (v(out)[length(v(out)) - 1] gt $\{VOLTAGE:half\})
  meas dc coarse_down when v(out)=$\{VOLTAGE:half\} rise=1
  let fine_high = coarse_down + 2m
  let fine_low = coarse_down - 2m
  dc Vmem $&fine_high $&fine_low -0.1m
  meas dc trip_down when v(out)=$\{VOLTAGE:half\} rise=1
else
  echo Error: offset_mv: the downward sweep of vmem never tripped as out never rose through vdd/2
end

* Ramp vmem through vth and step it back
tran 1n $&tran_stop 0 2n
meas tran t_cross when v(vmem)=$\{VOLTAGE:vth\} rise=1
meas tran t_back when v(vmem)=$\{VOLTAGE:vth\} fall=1
if (v(out)[0] gt $\{VOLTAGE:half\}) and (vecmin(v(out)) lt $\{VOLTAGE:half\})
  meas tran t_fall when v(out)=$\{VOLTAGE:half\} fall=1
else
  echo Error: delay_ns: out never fell through vdd/2 after vmem crossed vth
end
if (v(out)[0] gt $\{VOLTAGE:half\}) and (vecmin(v(out)) lt $\{VOLTAGE:half\}) and (v(out)[length(v(out)) - 1] gt $\{VOLTAGE:half\})
  meas tran t_rise when v(out)=$\{VOLTAGE:half\} rise=1
else
  echo Error: restore_ns: out never rose back through vdd/2 after vmem stepped back
end
.endc
"}
