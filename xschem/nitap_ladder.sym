v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 80 -160 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -160 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 80 -120 100 -120 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 80 80 100 80 {}
L 4 80 120 100 120 {}
L 4 0 -180 0 -160 {}
L 4 0 160 0 180 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VREFP dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VREFN dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN dir=in}
B 5 97.5 -122.5 102.5 -117.5 {name=T75 dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=T70 dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=T65 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=T60 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=T55 dir=out}
B 5 97.5 77.5 102.5 82.5 {name=T50 dir=out}
B 5 97.5 117.5 102.5 122.5 {name=T45 dir=out}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDD dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
T {@symname} -60 60 0 0 0.25 0.25 {}
T {@name} 85 -180 0 0 0.2 0.2 {}
T {VREFP} -75 -88 0 0 0.15 0.15 {}
T {VREFN} -75 -48 0 0 0.15 0.15 {}
T {EN} -75 -8 0 0 0.15 0.15 {}
T {T75} 75 -128 0 1 0.15 0.15 {}
T {T70} 75 -88 0 1 0.15 0.15 {}
T {T65} 75 -48 0 1 0.15 0.15 {}
T {T60} 75 -8 0 1 0.15 0.15 {}
T {T55} 75 32 0 1 0.15 0.15 {}
T {T50} 75 72 0 1 0.15 0.15 {}
T {T45} 75 112 0 1 0.15 0.15 {}
T {VDD} 5 -155 0 0 0.15 0.15 {}
T {VSS} 5 140 0 0 0.15 0.15 {}
