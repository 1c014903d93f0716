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
nitap_mdac1.sym    stage-1 flip-around capacitor array
------------------------------------------------------------} -140 -330 0 0 0.15 0.15 {}
P 4 5 -120 -250 120 -250 120 250 -120 250 -120 -250 {}
T {@symname} -50 -270 0 0 0.3 0.3 {}
T {@name} 125 -270 0 0 0.2 0.2 {}
B 5 -142.5 -242.5 -137.5 -237.5 {name=IP dir=in}
L 4 -140 -240 -120 -240 {}
T {IP} -115 -244 0 0 0.15 0.15 {}
B 5 -142.5 -222.5 -137.5 -217.5 {name=IN dir=in}
L 4 -140 -220 -120 -220 {}
T {IN} -115 -224 0 0 0.15 0.15 {}
B 5 142.5 -242.5 137.5 -237.5 {name=XP dir=inout}
L 4 120 -240 140 -240 {}
T {XP} 115 -244 0 1 0.15 0.15 {}
B 5 142.5 -222.5 137.5 -217.5 {name=XN dir=inout}
L 4 120 -220 140 -220 {}
T {XN} 115 -224 0 1 0.15 0.15 {}
B 5 142.5 -202.5 137.5 -197.5 {name=OP dir=inout}
L 4 120 -200 140 -200 {}
T {OP} 115 -204 0 1 0.15 0.15 {}
B 5 142.5 -182.5 137.5 -177.5 {name=ON dir=inout}
L 4 120 -180 140 -180 {}
T {ON} 115 -184 0 1 0.15 0.15 {}
B 5 142.5 -162.5 137.5 -157.5 {name=VTOP dir=inout}
L 4 120 -160 140 -160 {}
T {VTOP} 115 -164 0 1 0.15 0.15 {}
B 5 -142.5 -202.5 -137.5 -197.5 {name=VCM dir=in}
L 4 -140 -200 -120 -200 {}
T {VCM} -115 -204 0 0 0.15 0.15 {}
B 5 -142.5 -182.5 -137.5 -177.5 {name=VREFP dir=in}
L 4 -140 -180 -120 -180 {}
T {VREFP} -115 -184 0 0 0.15 0.15 {}
B 5 -142.5 -162.5 -137.5 -157.5 {name=VREFN dir=in}
L 4 -140 -160 -120 -160 {}
T {VREFN} -115 -164 0 0 0.15 0.15 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=TT dir=in}
L 4 -140 -140 -120 -140 {}
T {TT} -115 -144 0 0 0.15 0.15 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=TTB dir=in}
L 4 -140 -120 -120 -120 {}
T {TTB} -115 -124 0 0 0.15 0.15 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=TI dir=in}
L 4 -140 -100 -120 -100 {}
T {TI} -115 -104 0 0 0.15 0.15 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=TIB dir=in}
L 4 -140 -80 -120 -80 {}
T {TIB} -115 -84 0 0 0.15 0.15 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=AMP dir=in}
L 4 -140 -60 -120 -60 {}
T {AMP} -115 -64 0 0 0.15 0.15 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=AMPB dir=in}
L 4 -140 -40 -120 -40 {}
T {AMPB} -115 -44 0 0 0.15 0.15 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=SHI dir=in}
L 4 -140 -20 -120 -20 {}
T {SHI} -115 -24 0 0 0.15 0.15 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=SHIB dir=in}
L 4 -140 0 -120 0 {}
T {SHIB} -115 -4 0 0 0.15 0.15 {}
B 5 -142.5 17.5 -137.5 22.5 {name=SMID dir=in}
L 4 -140 20 -120 20 {}
T {SMID} -115 16 0 0 0.15 0.15 {}
B 5 -142.5 37.5 -137.5 42.5 {name=SMIDB dir=in}
L 4 -140 40 -120 40 {}
T {SMIDB} -115 36 0 0 0.15 0.15 {}
B 5 -142.5 57.5 -137.5 62.5 {name=SLO dir=in}
L 4 -140 60 -120 60 {}
T {SLO} -115 56 0 0 0.15 0.15 {}
B 5 -142.5 77.5 -137.5 82.5 {name=SLOB dir=in}
L 4 -140 80 -120 80 {}
T {SLOB} -115 76 0 0 0.15 0.15 {}
B 5 -142.5 217.5 -137.5 222.5 {name=VDD dir=inout}
L 4 -140 220 -120 220 {}
T {VDD} -115 216 0 0 0.15 0.15 {}
B 5 -142.5 237.5 -137.5 242.5 {name=VSS dir=inout}
L 4 -140 240 -120 240 {}
T {VSS} -115 236 0 0 0.15 0.15 {}
