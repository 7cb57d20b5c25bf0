v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 -40 -90 {}
L 4 -60 -70 -40 -70 {}
L 4 -60 -50 -40 -50 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 -60 30 -40 30 {}
L 4 -60 50 -40 50 {}
L 4 -60 70 -40 70 {}
L 4 -60 90 -40 90 {}
L 4 40 -10 60 -10 {}
L 4 40 10 60 10 {}
B 4 -40 -110 40 110 {}
B 5 -62.5 -92.5 -57.5 -87.5 {name=vdd dir=inout}
B 5 -62.5 -72.5 -57.5 -67.5 {name=vss dir=inout}
B 5 -62.5 -52.5 -57.5 -47.5 {name=ibias dir=in}
B 5 -62.5 -32.5 -57.5 -27.5 {name=ileak dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=vth dir=in}
B 5 57.5 -12.5 62.5 -7.5 {name=vmem dir=inout}
B 5 -62.5 7.5 -57.5 12.5 {name=w3 dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=w2 dir=in}
B 5 -62.5 47.5 -57.5 52.5 {name=w1 dir=in}
B 5 -62.5 67.5 -57.5 72.5 {name=w0 dir=in}
B 5 -62.5 87.5 -57.5 92.5 {name=pre dir=in}
B 5 57.5 7.5 62.5 12.5 {name=spike dir=out}
T {@symname} -35 -105 0 0 0.2 0.2 {}
T {@name} -35 115 0 0 0.2 0.2 {}
T {vdd} -35 -95 0 0 0.12 0.12 {}
T {vss} -35 -75 0 0 0.12 0.12 {}
T {ibias} -35 -55 0 0 0.12 0.12 {}
T {ileak} -35 -35 0 0 0.12 0.12 {}
T {vth} -35 -15 0 0 0.12 0.12 {}
T {w3} -35 5 0 0 0.12 0.12 {}
T {w2} -35 25 0 0 0.12 0.12 {}
T {w1} -35 45 0 0 0.12 0.12 {}
T {w0} -35 65 0 0 0.12 0.12 {}
T {pre} -35 85 0 0 0.12 0.12 {}
T {vmem} 10 -15 0 0 0.12 0.12 {}
T {spike} 10 5 0 0 0.12 0.12 {}
