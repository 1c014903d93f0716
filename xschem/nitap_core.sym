v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -122.5 -302.5 -117.5 -297.5 {name=IP dir=in}
B 5 -122.5 -282.5 -117.5 -277.5 {name=IN dir=in}
B 5 117.5 -302.5 122.5 -297.5 {name=OP dir=out}
B 5 117.5 -282.5 122.5 -277.5 {name=ON dir=out}
B 5 -122.5 -242.5 -117.5 -237.5 {name=VCM dir=in}
B 5 -122.5 -222.5 -117.5 -217.5 {name=VREFP dir=in}
B 5 -122.5 -202.5 -117.5 -197.5 {name=VREFN dir=in}
B 5 -122.5 -182.5 -117.5 -177.5 {name=VDZP dir=in}
B 5 -122.5 -162.5 -117.5 -157.5 {name=VDZN dir=in}
B 5 -122.5 -142.5 -117.5 -137.5 {name=DMODE dir=in}
B 5 -122.5 -102.5 -117.5 -97.5 {name=TT dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=TTB dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=TI dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=TIB dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=AMP dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=AMPB dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=SHI dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=SHIB dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=SMID dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=SMIDB dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=SLO dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=SLOB dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=COARSE dir=in}
B 5 -122.5 177.5 -117.5 182.5 {name=SNS dir=in}
B 5 117.5 -242.5 122.5 -237.5 {name=SD dir=out}
B 5 117.5 -222.5 122.5 -217.5 {name=REQ dir=out}
B 5 117.5 -202.5 122.5 -197.5 {name=TO dir=out}
B 5 117.5 -182.5 122.5 -177.5 {name=SDF dir=out}
B 5 -2.5 -342.5 2.5 -337.5 {name=VDD dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
P 4 5 -110 -330 110 -330 110 190 -110 190 -110 -330 {}
T {@symname} -60 -40 0 0 0.25 0.25 {}
T {@name} -60 -10 0 0 0.25 0.25 {}
