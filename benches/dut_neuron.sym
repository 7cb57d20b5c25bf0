v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name $\{PIN|@#vdd:net_name\\\\|vdd\} $\{PIN|@#vss:net_name\\\\|vss\} $\{PIN|@#ibias:net_name\\\\|ibias\} $\{PIN|@#ileak:net_name\\\\|ileak\} $\{PIN|@#vth:net_name\\\\|vth\} $\{PIN|@#vmem:net_name\\\\|vmem\} $\{PIN|@#w3:net_name\\\\|w3\} $\{PIN|@#w2:net_name\\\\|w2\} $\{PIN|@#w1:net_name\\\\|w1\} $\{PIN|@#w0:net_name\\\\|w0\} $\{PIN|@#pre:net_name\\\\|pre\} $\{PIN|@#spike:net_name\\\\|spike\} @dut"
template="name=XDUT dut=neuron"
}
V {}
S {}
E {}
L 4 -40 -110 -20 -110 {}
L 4 -40 -90 -20 -90 {}
L 4 -40 -70 -20 -70 {}
L 4 -40 -50 -20 -50 {}
L 4 -40 -30 -20 -30 {}
L 4 -40 -10 -20 -10 {}
L 4 -40 10 -20 10 {}
L 4 -40 30 -20 30 {}
L 4 -40 50 -20 50 {}
L 4 -40 70 -20 70 {}
L 4 -40 90 -20 90 {}
L 4 -40 110 -20 110 {}
B 4 -20 -130 40 130 {}
B 5 -42.5 -112.5 -37.5 -107.5 {name=vdd dir=inout}
B 5 -42.5 -92.5 -37.5 -87.5 {name=vss dir=inout}
B 5 -42.5 -72.5 -37.5 -67.5 {name=ibias dir=inout}
B 5 -42.5 -52.5 -37.5 -47.5 {name=ileak dir=inout}
B 5 -42.5 -32.5 -37.5 -27.5 {name=vth dir=inout}
B 5 -42.5 -12.5 -37.5 -7.5 {name=vmem dir=inout}
B 5 -42.5 7.5 -37.5 12.5 {name=w3 dir=inout}
B 5 -42.5 27.5 -37.5 32.5 {name=w2 dir=inout}
B 5 -42.5 47.5 -37.5 52.5 {name=w1 dir=inout}
B 5 -42.5 67.5 -37.5 72.5 {name=w0 dir=inout}
B 5 -42.5 87.5 -37.5 92.5 {name=pre dir=inout}
B 5 -42.5 107.5 -37.5 112.5 {name=spike dir=inout}
T {@name} -20 -145 0 0 0.2 0.2 {}
T {@dut} -20 135 0 0 0.2 0.2 {}
T {vdd} -15 -115 0 0 0.12 0.12 {}
T {vss} -15 -95 0 0 0.12 0.12 {}
T {ibias} -15 -75 0 0 0.12 0.12 {}
T {ileak} -15 -55 0 0 0.12 0.12 {}
T {vth} -15 -35 0 0 0.12 0.12 {}
T {vmem} -15 -15 0 0 0.12 0.12 {}
T {w3} -15 5 0 0 0.12 0.12 {}
T {w2} -15 25 0 0 0.12 0.12 {}
T {w1} -15 45 0 0 0.12 0.12 {}
T {w0} -15 65 0 0 0.12 0.12 {}
T {pre} -15 85 0 0 0.12 0.12 {}
T {spike} -15 105 0 0 0.12 0.12 {}
