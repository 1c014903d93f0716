v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=INP dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INN dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=REFP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=REFN dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=CLK dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=Q dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=QB dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=VALID dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {@symname} -60 -20 0 0 0.25 0.25 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
T {INP} -75 -88 0 0 0.15 0.15 {}
T {INN} -75 -48 0 0 0.15 0.15 {}
T {REFP} -75 -8 0 0 0.15 0.15 {}
T {REFN} -75 32 0 0 0.15 0.15 {}
T {CLK} -75 72 0 0 0.15 0.15 {}
T {Q} 75 -88 0 1 0.15 0.15 {}
T {QB} 75 -48 0 1 0.15 0.15 {}
T {VALID} 75 -8 0 1 0.15 0.15 {}
T {VDD} 5 -95 0 0 0.15 0.15 {}
T {VSS} 5 80 0 0 0.15 0.15 {}
