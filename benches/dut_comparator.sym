v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name $\{PIN|@#vdd:net_name\\\\|vdd\} $\{PIN|@#vss:net_name\\\\|vss\} $\{PIN|@#vbp:net_name\\\\|vbp\} $\{PIN|@#vmem:net_name\\\\|vmem\} $\{PIN|@#vth:net_name\\\\|vth\} $\{PIN|@#out:net_name\\\\|out\} @dut"
template="name=XDUT dut=comparator"
}
V {}
S {}
E {}
L 4 -40 -50 -20 -50 {}
L 4 -40 -30 -20 -30 {}
L 4 -40 -10 -20 -10 {}
L 4 -40 10 -20 10 {}
L 4 -40 30 -20 30 {}
L 4 -40 50 -20 50 {}
B 4 -20 -70 40 70 {}
B 5 -42.5 -52.5 -37.5 -47.5 {name=vdd dir=inout}
B 5 -42.5 -32.5 -37.5 -27.5 {name=vss dir=inout}
B 5 -42.5 -12.5 -37.5 -7.5 {name=vbp dir=inout}
B 5 -42.5 7.5 -37.5 12.5 {name=vmem dir=inout}
B 5 -42.5 27.5 -37.5 32.5 {name=vth dir=inout}
B 5 -42.5 47.5 -37.5 52.5 {name=out dir=inout}
T {@name} -20 -85 0 0 0.2 0.2 {}
T {@dut} -20 75 0 0 0.2 0.2 {}
T {vdd} -15 -55 0 0 0.12 0.12 {}
T {vss} -15 -35 0 0 0.12 0.12 {}
T {vbp} -15 -15 0 0 0.12 0.12 {}
T {vmem} -15 5 0 0 0.12 0.12 {}
T {vth} -15 25 0 0 0.12 0.12 {}
T {out} -15 45 0 0 0.12 0.12 {}
