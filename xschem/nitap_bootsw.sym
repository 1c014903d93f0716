v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -40 100 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VIN dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=VOUT dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=TRK dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=TRKB dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -60 50 0 0 0.25 0.25 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
T {VIN} -75 -48 0 0 0.15 0.15 {}
T {VOUT} 75 -48 0 1 0.15 0.15 {}
T {TRK} -75 -8 0 0 0.15 0.15 {}
T {TRKB} -75 32 0 0 0.15 0.15 {}
T {VDD} 5 -75 0 0 0.15 0.15 {}
T {VSS} 5 60 0 0 0.15 0.15 {}
