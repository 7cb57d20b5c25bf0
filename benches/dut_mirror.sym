v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name $\{PIN|@#in:net_name\\\\|in\} $\{PIN|@#out:net_name\\\\|out\} $\{PIN|@#vss:net_name\\\\|vss\} @dut"
template="name=XDUT dut=mirror_ref"
}
V {}
S {}
E {}
L 4 -40 -20 -20 -20 {}
L 4 -40 0 -20 0 {}
L 4 -40 20 -20 20 {}
B 4 -20 -40 40 40 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=in dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=out dir=inout}
B 5 -42.5 17.5 -37.5 22.5 {name=vss dir=inout}
T {@name} -20 -55 0 0 0.2 0.2 {}
T {@dut} -20 45 0 0 0.2 0.2 {}
T {in} -15 -25 0 0 0.12 0.12 {}
T {out} -15 -5 0 0 0.12 0.12 {}
T {vss} -15 15 0 0 0.12 0.12 {}
