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
nitap_ringamp.sym    single-ended three-inverter ring amplifier
------------------------------------------------------------} -140 -200 0 0 0.15 0.15 {}
P 4 5 -120 -130 120 -130 120 130 -120 130 -120 -130 {}
T {@symname} -60 -150 0 0 0.3 0.3 {}
T {@name} 125 -150 0 0 0.2 0.2 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=IN dir=in}
L 4 -140 -120 -120 -120 {}
T {IN} -115 -124 0 0 0.15 0.15 {}
B 5 137.5 -122.5 142.5 -117.5 {name=OUT dir=out}
L 4 120 -120 140 -120 {}
T {OUT} 115 -124 0 1 0.15 0.15 {}
B 5 137.5 -82.5 142.5 -77.5 {name=A dir=out}
L 4 120 -80 140 -80 {}
T {A} 115 -84 0 1 0.15 0.15 {}
B 5 137.5 -62.5 142.5 -57.5 {name=B dir=out}
L 4 120 -60 140 -60 {}
T {B} 115 -64 0 1 0.15 0.15 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=EN dir=in}
L 4 -140 -80 -120 -80 {}
T {EN} -115 -84 0 0 0.15 0.15 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=ENB dir=in}
L 4 -140 -60 -120 -60 {}
T {ENB} -115 -64 0 0 0.15 0.15 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=VDZP dir=in}
L 4 -140 -20 -120 -20 {}
T {VDZP} -115 -24 0 0 0.15 0.15 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VDZN dir=in}
L 4 -140 0 -120 0 {}
T {VDZN} -115 -4 0 0 0.15 0.15 {}
B 5 -142.5 37.5 -137.5 42.5 {name=VCM dir=in}
L 4 -140 40 -120 40 {}
T {VCM} -115 36 0 0 0.15 0.15 {}
B 5 -142.5 97.5 -137.5 102.5 {name=VDD dir=inout}
L 4 -140 100 -120 100 {}
T {VDD} -115 96 0 0 0.15 0.15 {}
B 5 -142.5 117.5 -137.5 122.5 {name=VSS dir=inout}
L 4 -140 120 -120 120 {}
T {VSS} -115 116 0 0 0.15 0.15 {}
