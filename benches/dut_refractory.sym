v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name $\{PIN|@#vdd:net_name\\\\|vdd\} $\{PIN|@#vss:net_name\\\\|vss\} $\{PIN|@#vbp:net_name\\\\|vbp\} $\{PIN|@#cout:net_name\\\\|cout\} $\{PIN|@#vmem:net_name\\\\|vmem\} $\{PIN|@#ileak:net_name\\\\|ileak\} $\{PIN|@#spike:net_name\\\\|spike\} @dut"
template="name=XDUT dut=refractory"
}
V {}
S {}
E {}
L 4 -40 -60 -20 -60 {}
L 4 -40 -40 -20 -40 {}
L 4 -40 -20 -20 -20 {}
L 4 -40 0 -20 0 {}
L 4 -40 20 -20 20 {}
L 4 -40 40 -20 40 {}
L 4 -40 60 -20 60 {}
B 4 -20 -80 40 80 {}
B 5 -42.5 -62.5 -37.5 -57.5 {name=vdd dir=inout}
B 5 -42.5 -42.5 -37.5 -37.5 {name=vss dir=inout}
B 5 -42.5 -22.5 -37.5 -17.5 {name=vbp dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=cout dir=inout}
B 5 -42.5 17.5 -37.5 22.5 {name=vmem dir=inout}
B 5 -42.5 37.5 -37.5 42.5 {name=ileak dir=inout}
B 5 -42.5 57.5 -37.5 62.5 {name=spike dir=inout}
T {@name} -20 -95 0 0 0.2 0.2 {}
T {@dut} -20 85 0 0 0.2 0.2 {}
T {vdd} -15 -65 0 0 0.12 0.12 {}
T {vss} -15 -45 0 0 0.12 0.12 {}
T {vbp} -15 -25 0 0 0.12 0.12 {}
T {cout} -15 -5 0 0 0.12 0.12 {}
T {vmem} -15 15 0 0 0.12 0.12 {}
T {ileak} -15 35 0 0 0.12 0.12 {}
T {spike} -15 55 0 0 0.12 0.12 {}
