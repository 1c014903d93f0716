v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -62.5 -2.5 -57.5 2.5 {name=IN dir=in}
B 5 57.5 17.5 62.5 22.5 {name=X dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=OUT dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
P 4 5 -50 -50 50 -50 50 50 -50 50 -50 -50 {}
L 4 -60 0 -50 0 {}
L 4 50 20 60 20 {}
L 4 50 -20 60 -20 {}
L 4 0 -60 0 -50 {}
L 4 0 50 0 60 {}
T {IN} -45 -7 0 0 0.15 0.15 {}
T {X} 35 13 0 0 0.15 0.15 {}
T {OUT} 25 -27 0 0 0.15 0.15 {}
T {@symname} -40 -45 0 0 0.15 0.15 {}
T {@name} -40 30 0 0 0.15 0.15 {}
