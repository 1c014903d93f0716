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
nitap_cmfb.sym    trapped-charge common-mode feedback
------------------------------------------------------------} -140 -200 0 0 0.15 0.15 {}
P 4 5 -120 -130 120 -130 120 130 -120 130 -120 -130 {}
T {@symname} -50 -150 0 0 0.3 0.3 {}
T {@name} 125 -150 0 0 0.2 0.2 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=OP dir=in}
L 4 -140 -120 -120 -120 {}
T {OP} -115 -124 0 0 0.15 0.15 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=ON dir=in}
L 4 -140 -100 -120 -100 {}
T {ON} -115 -104 0 0 0.15 0.15 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=VCM dir=in}
L 4 -140 -80 -120 -80 {}
T {VCM} -115 -84 0 0 0.15 0.15 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VREFP dir=in}
L 4 -140 -60 -120 -60 {}
T {VREFP} -115 -64 0 0 0.15 0.15 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=VREFN dir=in}
L 4 -140 -40 -120 -40 {}
T {VREFN} -115 -44 0 0 0.15 0.15 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=TT dir=in}
L 4 -140 -20 -120 -20 {}
T {TT} -115 -24 0 0 0.15 0.15 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=TTB dir=in}
L 4 -140 0 -120 0 {}
T {TTB} -115 -4 0 0 0.15 0.15 {}
B 5 -142.5 17.5 -137.5 22.5 {name=AMP dir=in}
L 4 -140 20 -120 20 {}
T {AMP} -115 16 0 0 0.15 0.15 {}
B 5 -142.5 37.5 -137.5 42.5 {name=SNS dir=in}
L 4 -140 40 -120 40 {}
T {SNS} -115 36 0 0 0.15 0.15 {}
B 5 -142.5 57.5 -137.5 62.5 {name=COARSE dir=in}
L 4 -140 60 -120 60 {}
T {COARSE} -115 56 0 0 0.15 0.15 {}
B 5 137.5 -122.5 142.5 -117.5 {name=VTOP dir=inout}
L 4 120 -120 140 -120 {}
T {VTOP} 115 -124 0 1 0.15 0.15 {}
B 5 -142.5 97.5 -137.5 102.5 {name=VDD dir=inout}
L 4 -140 100 -120 100 {}
T {VDD} -115 96 0 0 0.15 0.15 {}
B 5 -142.5 117.5 -137.5 122.5 {name=VSS dir=inout}
L 4 -140 120 -120 120 {}
T {VSS} -115 116 0 0 0.15 0.15 {}
