v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {------------------------------------------------------------
nitap_slewdone.sym    slew-done detector, timeout and delays
------------------------------------------------------------} -140 -200 0 0 0.15 0.15 {}
P 4 5 -120 -130 120 -130 120 130 -120 130 -120 -130 {}
T {@symname} -60 -150 0 0 0.3 0.3 {}
T {@name} 125 -150 0 0 0.2 0.2 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=A dir=in}
L 4 -140 -120 -120 -120 {}
T {A} -115 -124 0 0 0.15 0.15 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=B dir=in}
L 4 -140 -100 -120 -100 {}
T {B} -115 -104 0 0 0.15 0.15 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=C dir=in}
L 4 -140 -80 -120 -80 {}
T {C} -115 -84 0 0 0.15 0.15 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=D dir=in}
L 4 -140 -60 -120 -60 {}
T {D} -115 -64 0 0 0.15 0.15 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=AMP dir=in}
L 4 -140 -20 -120 -20 {}
T {AMP} -115 -24 0 0 0.15 0.15 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=DMODE dir=in}
L 4 -140 0 -120 0 {}
T {DMODE} -115 -4 0 0 0.15 0.15 {}
B 5 137.5 -122.5 142.5 -117.5 {name=SD dir=out}
L 4 120 -120 140 -120 {}
T {SD} 115 -124 0 1 0.15 0.15 {}
B 5 137.5 -102.5 142.5 -97.5 {name=REQ dir=out}
L 4 120 -100 140 -100 {}
T {REQ} 115 -104 0 1 0.15 0.15 {}
B 5 137.5 -82.5 142.5 -77.5 {name=TO dir=out}
L 4 120 -80 140 -80 {}
T {TO} 115 -84 0 1 0.15 0.15 {}
B 5 137.5 -62.5 142.5 -57.5 {name=SDF dir=out}
L 4 120 -60 140 -60 {}
T {SDF} 115 -64 0 1 0.15 0.15 {}
B 5 -142.5 97.5 -137.5 102.5 {name=VDD dir=inout}
L 4 -140 100 -120 100 {}
T {VDD} -115 96 0 0 0.15 0.15 {}
B 5 -142.5 117.5 -137.5 122.5 {name=VSS dir=inout}
L 4 -140 120 -120 120 {}
T {VSS} -115 116 0 0 0.15 0.15 {}
