v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name [ @@spike @@reset_n ] [ @@c7 @@c6 @@c5 @@c4 @@c3 @@c2 @@c1 @@c0 ] @model"
template="name=Acounter model=spike_counter"
}
V {}
S {}
E {}
L 4 -60 -70 -40 -70 {}
L 4 -60 -50 -40 -50 {}
L 4 40 -70 60 -70 {}
L 4 40 -50 60 -50 {}
L 4 40 -30 60 -30 {}
L 4 40 -10 60 -10 {}
L 4 40 10 60 10 {}
L 4 40 30 60 30 {}
L 4 40 50 60 50 {}
L 4 40 70 60 70 {}
B 4 -40 -90 40 90 {}
B 5 -62.5 -72.5 -57.5 -67.5 {name=spike dir=in}
B 5 -62.5 -52.5 -57.5 -47.5 {name=reset_n dir=in}
B 5 57.5 -72.5 62.5 -67.5 {name=c7 dir=out}
B 5 57.5 -52.5 62.5 -47.5 {name=c6 dir=out}
B 5 57.5 -32.5 62.5 -27.5 {name=c5 dir=out}
B 5 57.5 -12.5 62.5 -7.5 {name=c4 dir=out}
B 5 57.5 7.5 62.5 12.5 {name=c3 dir=out}
B 5 57.5 27.5 62.5 32.5 {name=c2 dir=out}
B 5 57.5 47.5 62.5 52.5 {name=c1 dir=out}
B 5 57.5 67.5 62.5 72.5 {name=c0 dir=out}
T {@name} -40 -105 0 0 0.2 0.2 {}
T {@model} -40 95 0 0 0.2 0.2 {}
T {spike} -35 -75 0 0 0.12 0.12 {}
T {reset_n} -35 -55 0 0 0.12 0.12 {}
T {c7} 35 -75 0 1 0.12 0.12 {}
T {c6} 35 -55 0 1 0.12 0.12 {}
T {c5} 35 -35 0 1 0.12 0.12 {}
T {c4} 35 -15 0 1 0.12 0.12 {}
T {c3} 35 5 0 1 0.12 0.12 {}
T {c2} 35 25 0 1 0.12 0.12 {}
T {c1} 35 45 0 1 0.12 0.12 {}
T {c0} 35 65 0 1 0.12 0.12 {}
