v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=D dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=EN dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=ENB dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Q dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
P 4 5 -50 -50 50 -50 50 50 -50 50 -50 -50 {}
L 4 -60 -20 -50 -20 {}
L 4 -60 0 -50 0 {}
L 4 -60 20 -50 20 {}
L 4 50 0 60 0 {}
L 4 0 -60 0 -50 {}
L 4 0 50 0 60 {}
T {D} -45 -27 0 0 0.15 0.15 {}
T {EN} -45 -7 0 0 0.15 0.15 {}
T {ENB} -45 13 0 0 0.15 0.15 {}
T {Q} 35 -7 0 0 0.15 0.15 {}
T {@symname} -40 -45 0 0 0.15 0.15 {}
T {@name} -40 30 0 0 0.15 0.15 {}
