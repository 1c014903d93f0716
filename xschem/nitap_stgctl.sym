v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -222.5 -97.5 -217.5 {name=REQI dir=in}
B 5 -102.5 -202.5 -97.5 -197.5 {name=ACKI dir=in}
B 5 -102.5 -182.5 -97.5 -177.5 {name=VALH dir=in}
B 5 -102.5 -162.5 -97.5 -157.5 {name=VALL dir=in}
B 5 -102.5 -142.5 -97.5 -137.5 {name=RST dir=in}
B 5 -102.5 -122.5 -97.5 -117.5 {name=DH dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=DHB dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=DL dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=DLB dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=TOI dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=SDI dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=REQO dir=in}
B 5 97.5 -222.5 102.5 -217.5 {name=ACKO dir=out}
B 5 97.5 -202.5 102.5 -197.5 {name=TT dir=out}
B 5 97.5 -182.5 102.5 -177.5 {name=TTB dir=out}
B 5 97.5 -162.5 102.5 -157.5 {name=TI dir=out}
B 5 97.5 -142.5 102.5 -137.5 {name=TIB dir=out}
B 5 97.5 -122.5 102.5 -117.5 {name=AMP dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=AMPB dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=SHI dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=SHIB dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=SMID dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=SMIDB dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=SLO dir=out}
B 5 97.5 17.5 102.5 22.5 {name=SLOB dir=out}
B 5 97.5 37.5 102.5 42.5 {name=IDLE dir=out}
B 5 97.5 57.5 102.5 62.5 {name=QH dir=out}
B 5 97.5 77.5 102.5 82.5 {name=QL dir=out}
B 5 97.5 97.5 102.5 102.5 {name=QTO dir=out}
B 5 97.5 117.5 102.5 122.5 {name=QSD dir=out}
B 5 -2.5 -242.5 2.5 -237.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
P 4 5 -90 -230 90 -230 90 130 -90 130 -90 -230 {}
T {@symname} -60 -20 0 0 0.2 0.2 {}
T {@name} -60 10 0 0 0.2 0.2 {}
