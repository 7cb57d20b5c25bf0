v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Spike count: the neuron as in the rate bench, its weights from the weight register loaded once after the operating point, 1 uA stepped into vmem with pre pulses beside it, and the spike counter on spike through a bridge around vdd/2} 0 -140 0 0 0.3 0.3 {}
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
C {vsource.sym} 720 0 0 0 {name=Vpre value="DC 0 PULSE(0 $\{VOLTAGE:vdd\} $\{VOLTAGE:pre_start\} 10n 10n $\{VOLTAGE:pre_width\} $\{VOLTAGE:pre_period\})" savecurrent=false}
C {lab_pin.sym} 720 -30 0 0 {name=l13 sig_type=std_logic lab=pre}
C {gnd.sym} 720 30 0 0 {name=l14 lab=0}
C {capa.sym} 840 0 0 0 {name=Cspike m=1 value=200f}
C {lab_pin.sym} 840 -30 0 0 {name=l15 sig_type=std_logic lab=spike}
C {gnd.sym} 840 30 0 0 {name=l16 lab=0}
C {isource.sym} 960 0 0 0 {name=Iinput value="DC 0 PWL(0 0 $\{VOLTAGE:input_start\} 0 $\{VOLTAGE:input_rise\} 1u)"}
C {lab_pin.sym} 960 -30 0 0 {name=l17 sig_type=std_logic lab=0}
C {lab_pin.sym} 960 30 0 0 {name=l18 sig_type=std_logic lab=vmem}
C {dut_neuron.sym} 1200 0 0 0 {name=XDUT dut=neuron}
C {lab_pin.sym} 1160 -110 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 -90 0 0 {name=l20 sig_type=std_logic lab=0}
C {lab_pin.sym} 1160 -70 0 0 {name=l21 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1160 -50 0 0 {name=l22 sig_type=std_logic lab=ileak}
C {lab_pin.sym} 1160 -30 0 0 {name=l23 sig_type=std_logic lab=vth}
C {lab_pin.sym} 1160 -10 0 0 {name=l24 sig_type=std_logic lab=vmem}
C {lab_pin.sym} 1160 10 0 0 {name=l25 sig_type=std_logic lab=w3}
C {lab_pin.sym} 1160 30 0 0 {name=l26 sig_type=std_logic lab=w2}
C {lab_pin.sym} 1160 50 0 0 {name=l27 sig_type=std_logic lab=w1}
C {lab_pin.sym} 1160 70 0 0 {name=l28 sig_type=std_logic lab=w0}
C {lab_pin.sym} 1160 90 0 0 {name=l29 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1160 110 0 0 {name=l30 sig_type=std_logic lab=spike}
C {vsource.sym} 0 300 0 0 {name=Vreset value="DC 0 PWL(0 0 100n 0 110n $\{VOLTAGE:vdd\})" savecurrent=false}
C {lab_pin.sym} 0 270 0 0 {name=l31 sig_type=std_logic lab=reset_n}
C {gnd.sym} 0 330 0 0 {name=l32 lab=0}
C {vsource.sym} 120 300 0 0 {name=Vload value="DC 0 PWL(0 0 200n 0 210n $\{VOLTAGE:vdd\} 600n $\{VOLTAGE:vdd\} 610n 0)" savecurrent=false}
C {lab_pin.sym} 120 270 0 0 {name=l33 sig_type=std_logic lab=load}
C {gnd.sym} 120 330 0 0 {name=l34 lab=0}
C {vsource.sym} 240 300 0 0 {name=Vclock value="DC 0 PWL(0 0 400n 0 410n $\{VOLTAGE:vdd\} 500n $\{VOLTAGE:vdd\} 510n 0)" savecurrent=false}
C {lab_pin.sym} 240 270 0 0 {name=l35 sig_type=std_logic lab=clock}
C {gnd.sym} 240 330 0 0 {name=l36 lab=0}
C {vsource.sym} 360 300 0 0 {name=Vdata3 value="DC $\{VOLTAGE:data3\}" savecurrent=false}
C {lab_pin.sym} 360 270 0 0 {name=l37 sig_type=std_logic lab=data3}
C {gnd.sym} 360 330 0 0 {name=l38 lab=0}
C {vsource.sym} 480 300 0 0 {name=Vdata2 value="DC $\{VOLTAGE:data2\}" savecurrent=false}
C {lab_pin.sym} 480 270 0 0 {name=l39 sig_type=std_logic lab=data2}
C {gnd.sym} 480 330 0 0 {name=l40 lab=0}
C {vsource.sym} 600 300 0 0 {name=Vdata1 value="DC $\{VOLTAGE:data1\}" savecurrent=false}
C {lab_pin.sym} 600 270 0 0 {name=l41 sig_type=std_logic lab=data1}
C {gnd.sym} 600 330 0 0 {name=l42 lab=0}
C {vsource.sym} 720 300 0 0 {name=Vdata0 value="DC $\{VOLTAGE:data0\}" savecurrent=false}
C {lab_pin.sym} 720 270 0 0 {name=l43 sig_type=std_logic lab=data0}
C {gnd.sym} 720 330 0 0 {name=l44 lab=0}
C {adc_bridge.sym} 1000 220 0 0 {name=Areset adc_bridge_model=logic_in}
C {lab_pin.sym} 970 220 0 0 {name=l45 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1030 220 0 1 {name=l46 sig_type=std_logic lab=reset_bit}
C {adc_bridge.sym} 1000 260 0 0 {name=Aload adc_bridge_model=logic_in}
C {lab_pin.sym} 970 260 0 0 {name=l47 sig_type=std_logic lab=load}
C {lab_pin.sym} 1030 260 0 1 {name=l48 sig_type=std_logic lab=load_bit}
C {adc_bridge.sym} 1000 300 0 0 {name=Aclock adc_bridge_model=logic_in}
C {lab_pin.sym} 970 300 0 0 {name=l49 sig_type=std_logic lab=clock}
C {lab_pin.sym} 1030 300 0 1 {name=l50 sig_type=std_logic lab=clock_bit}
C {adc_bridge.sym} 1000 340 0 0 {name=Adata3 adc_bridge_model=logic_in}
C {lab_pin.sym} 970 340 0 0 {name=l51 sig_type=std_logic lab=data3}
C {lab_pin.sym} 1030 340 0 1 {name=l52 sig_type=std_logic lab=data3_bit}
C {adc_bridge.sym} 1000 380 0 0 {name=Adata2 adc_bridge_model=logic_in}
C {lab_pin.sym} 970 380 0 0 {name=l53 sig_type=std_logic lab=data2}
C {lab_pin.sym} 1030 380 0 1 {name=l54 sig_type=std_logic lab=data2_bit}
C {adc_bridge.sym} 1000 420 0 0 {name=Adata1 adc_bridge_model=logic_in}
C {lab_pin.sym} 970 420 0 0 {name=l55 sig_type=std_logic lab=data1}
C {lab_pin.sym} 1030 420 0 1 {name=l56 sig_type=std_logic lab=data1_bit}
C {adc_bridge.sym} 1000 460 0 0 {name=Adata0 adc_bridge_model=logic_in}
C {lab_pin.sym} 970 460 0 0 {name=l57 sig_type=std_logic lab=data0}
C {lab_pin.sym} 1030 460 0 1 {name=l58 sig_type=std_logic lab=data0_bit}
C {weight_register.sym} 1260 330 0 0 {name=Aregister model=weight_register}
C {lab_pin.sym} 1200 260 0 0 {name=l59 sig_type=std_logic lab=clock_bit}
C {lab_pin.sym} 1200 280 0 0 {name=l60 sig_type=std_logic lab=reset_bit}
C {lab_pin.sym} 1200 300 0 0 {name=l61 sig_type=std_logic lab=load_bit}
C {lab_pin.sym} 1200 320 0 0 {name=l62 sig_type=std_logic lab=data3_bit}
C {lab_pin.sym} 1200 340 0 0 {name=l63 sig_type=std_logic lab=data2_bit}
C {lab_pin.sym} 1200 360 0 0 {name=l64 sig_type=std_logic lab=data1_bit}
C {lab_pin.sym} 1200 380 0 0 {name=l65 sig_type=std_logic lab=data0_bit}
C {lab_pin.sym} 1320 300 0 1 {name=l66 sig_type=std_logic lab=weight3_bit}
C {lab_pin.sym} 1320 320 0 1 {name=l67 sig_type=std_logic lab=weight2_bit}
C {lab_pin.sym} 1320 340 0 1 {name=l68 sig_type=std_logic lab=weight1_bit}
C {lab_pin.sym} 1320 360 0 1 {name=l69 sig_type=std_logic lab=weight0_bit}
C {dac_bridge.sym} 1500 260 0 0 {name=Aweight3 dac_bridge_model=logic_out}
C {lab_pin.sym} 1470 260 0 0 {name=l70 sig_type=std_logic lab=weight3_bit}
C {lab_pin.sym} 1530 260 0 1 {name=l71 sig_type=std_logic lab=w3}
C {dac_bridge.sym} 1500 300 0 0 {name=Aweight2 dac_bridge_model=logic_out}
C {lab_pin.sym} 1470 300 0 0 {name=l72 sig_type=std_logic lab=weight2_bit}
C {lab_pin.sym} 1530 300 0 1 {name=l73 sig_type=std_logic lab=w2}
C {dac_bridge.sym} 1500 340 0 0 {name=Aweight1 dac_bridge_model=logic_out}
C {lab_pin.sym} 1470 340 0 0 {name=l74 sig_type=std_logic lab=weight1_bit}
C {lab_pin.sym} 1530 340 0 1 {name=l75 sig_type=std_logic lab=w1}
C {dac_bridge.sym} 1500 380 0 0 {name=Aweight0 dac_bridge_model=logic_out}
C {lab_pin.sym} 1470 380 0 0 {name=l76 sig_type=std_logic lab=weight0_bit}
C {lab_pin.sym} 1530 380 0 1 {name=l77 sig_type=std_logic lab=w0}
C {adc_bridge.sym} 1000 560 0 0 {name=Aspike adc_bridge_model=logic_in}
C {lab_pin.sym} 970 560 0 0 {name=l78 sig_type=std_logic lab=spike}
C {lab_pin.sym} 1030 560 0 1 {name=l79 sig_type=std_logic lab=spike_bit}
C {spike_counter.sym} 1260 630 0 0 {name=Acounter model=spike_counter}
C {lab_pin.sym} 1200 560 0 0 {name=l80 sig_type=std_logic lab=spike_bit}
C {lab_pin.sym} 1200 580 0 0 {name=l81 sig_type=std_logic lab=reset_bit}
C {lab_pin.sym} 1320 560 0 1 {name=l82 sig_type=std_logic lab=count7_bit}
C {lab_pin.sym} 1320 580 0 1 {name=l83 sig_type=std_logic lab=count6_bit}
C {lab_pin.sym} 1320 600 0 1 {name=l84 sig_type=std_logic lab=count5_bit}
C {lab_pin.sym} 1320 620 0 1 {name=l85 sig_type=std_logic lab=count4_bit}
C {lab_pin.sym} 1320 640 0 1 {name=l86 sig_type=std_logic lab=count3_bit}
C {lab_pin.sym} 1320 660 0 1 {name=l87 sig_type=std_logic lab=count2_bit}
C {lab_pin.sym} 1320 680 0 1 {name=l88 sig_type=std_logic lab=count1_bit}
C {lab_pin.sym} 1320 700 0 1 {name=l89 sig_type=std_logic lab=count0_bit}
C {dac_bridge.sym} 1500 560 0 0 {name=Acount7 dac_bridge_model=logic_out}
C {lab_pin.sym} 1470 560 0 0 {name=l90 sig_type=std_logic lab=count7_bit}
C {lab_pin.sym} 1530 560 0 1 {name=l91 sig_type=std_logic lab=count7}
C {dac_bridge.sym} 1500 600 0 0 {name=Acount6 dac_bridge_model=logic_out}
C {lab_pin.sym} 1470 600 0 0 {name=l92 sig_type=std_logic lab=count6_bit}
C {lab_pin.sym} 1530 600 0 1 {name=l93 sig_type=std_logic lab=count6}
C {dac_bridge.sym} 1500 640 0 0 {name=Acount5 dac_bridge_model=logic_out}
C {lab_pin.sym} 1470 640 0 0 {name=l94 sig_type=std_logic lab=count5_bit}
C {lab_pin.sym} 1530 640 0 1 {name=l95 sig_type=std_logic lab=count5}
C {dac_bridge.sym} 1500 680 0 0 {name=Acount4 dac_bridge_model=logic_out}
C {lab_pin.sym} 1470 680 0 0 {name=l96 sig_type=std_logic lab=count4_bit}
C {lab_pin.sym} 1530 680 0 1 {name=l97 sig_type=std_logic lab=count4}
C {dac_bridge.sym} 1500 720 0 0 {name=Acount3 dac_bridge_model=logic_out}
C {lab_pin.sym} 1470 720 0 0 {name=l98 sig_type=std_logic lab=count3_bit}
C {lab_pin.sym} 1530 720 0 1 {name=l99 sig_type=std_logic lab=count3}
C {dac_bridge.sym} 1500 760 0 0 {name=Acount2 dac_bridge_model=logic_out}
C {lab_pin.sym} 1470 760 0 0 {name=l100 sig_type=std_logic lab=count2_bit}
C {lab_pin.sym} 1530 760 0 1 {name=l101 sig_type=std_logic lab=count2}
C {dac_bridge.sym} 1500 800 0 0 {name=Acount1 dac_bridge_model=logic_out}
C {lab_pin.sym} 1470 800 0 0 {name=l102 sig_type=std_logic lab=count1_bit}
C {lab_pin.sym} 1530 800 0 1 {name=l103 sig_type=std_logic lab=count1}
C {dac_bridge.sym} 1500 840 0 0 {name=Acount0 dac_bridge_model=logic_out}
C {lab_pin.sym} 1470 840 0 0 {name=l104 sig_type=std_logic lab=count0_bit}
C {lab_pin.sym} 1530 840 0 1 {name=l105 sig_type=std_logic lab=count0}
C {code_shown.sym} 0 460 0 0 {name=control only_toplevel=false value="
.include $\{DUT_PATH\}
* The digital parts are the project's Verilog, built by make verilog into shared libraries for d_cosim.
* The inputs' thresholds sit 5 % of vdd either side of vdd/2. Between them a bridge gives an unknown
* state, which the Verilator models ignore, so a logic input changes only once it has crossed both.
.model logic_in adc_bridge in_low=$\{VOLTAGE:low\} in_high=$\{VOLTAGE:high\}
.model logic_out dac_bridge out_low=0 out_high=$\{VOLTAGE:vdd\} out_undef=$\{VOLTAGE:half\} t_rise=1n t_fall=1n
* Give each d_cosim instance its own irreversible place. Two instances at the same place crash ngspice 45
* at the start of the transient.
.model weight_register d_cosim simulation=\\"$\{ROOT\}/build/verilog/weight_register.so\\" irreversible=1
.model spike_counter d_cosim simulation=\\"$\{ROOT\}/build/verilog/spike_counter.so\\" irreversible=2
* Solve with KLU and start each operating point at gmin stepping, as the rate bench does.
.option klu noopiter
.control
* Keep ngspice's transient tolerance at its default of 7, as in the rate bench. With A devices present
* ngspice lowers it to 1 unless xtrtol is set, which took 53 % more time points on the extracted neuron.
set xtrtol=7

* Load the register at 0.4 us and step the input on at 1 us, after the operating point, because
* ngspice solves DC with Cmem open and an input present there drives vmem past vth.
let half = $\{VOLTAGE:half\}
tran 1n $\{VOLTAGE:stop\} 0 $\{VOLTAGE:step\}

* Print where the transient stopped, because ngspice can integrate short without an error.
let last_time = time[length(time) - 1]
echo stop = $&last_time

* Count the rising crossings of spike through vdd/2
let above = v(spike) gt half
let points = length(above)
let rises = above[1,points - 1] gt above[0,points - 2]
let spikes = mean(rises) * length(rises)
echo crossings = $&spikes

* Print the register's and the counter's outputs at the end, each through its bridge
let end = length(time) - 1
foreach bit w3 w2 w1 w0 count7 count6 count5 count4 count3 count2 count1 count0
  let level = v($bit)[end] / $\{VOLTAGE:vdd\}
  echo level_$bit = $&level
end
.endc
"}
