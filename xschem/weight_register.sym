v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name [ @@clock @@reset_n @@load @@d3 @@d2 @@d1 @@d0 ] [ @@w3 @@w2 @@w1 @@w0 ] @model"
template="name=Aregister model=weight_register"
}
V {}
S {}
E {}
L 4 -60 -70 -40 -70 {}
L 4 -60 -50 -40 -50 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 -60 30 -40 30 {}
L 4 -60 50 -40 50 {}
L 4 40 -30 60 -30 {}
L 4 40 -10 60 -10 {}
L 4 40 10 60 10 {}
L 4 40 30 60 30 {}
B 4 -40 -90 40 70 {}
B 5 -62.5 -72.5 -57.5 -67.5 {name=clock dir=in}
B 5 -62.5 -52.5 -57.5 -47.5 {name=reset_n dir=in}
B 5 -62.5 -32.5 -57.5 -27.5 {name=load dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=d3 dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=d2 dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=d1 dir=in}
B 5 -62.5 47.5 -57.5 52.5 {name=d0 dir=in}
B 5 57.5 -32.5 62.5 -27.5 {name=w3 dir=out}
B 5 57.5 -12.5 62.5 -7.5 {name=w2 dir=out}
B 5 57.5 7.5 62.5 12.5 {name=w1 dir=out}
B 5 57.5 27.5 62.5 32.5 {name=w0 dir=out}
T {@name} -40 -105 0 0 0.2 0.2 {}
T {@model} -40 75 0 0 0.2 0.2 {}
T {clock} -35 -75 0 0 0.12 0.12 {}
T {reset_n} -35 -55 0 0 0.12 0.12 {}
T {load} -35 -35 0 0 0.12 0.12 {}
T {d3} -35 -15 0 0 0.12 0.12 {}
T {d2} -35 5 0 0 0.12 0.12 {}
T {d1} -35 25 0 0 0.12 0.12 {}
T {d0} -35 45 0 0 0.12 0.12 {}
T {w3} 35 -35 0 1 0.12 0.12 {}
T {w2} 35 -15 0 1 0.12 0.12 {}
T {w1} 35 5 0 1 0.12 0.12 {}
T {w0} 35 25 0 1 0.12 0.12 {}
