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
nitap_sddly.sch    delay cell of the slew-done detector
------------------------------------------------------------} 0 -560 0 0 0.4 0.4 {}
T {One inverter whose pull-down runs through a long NMOS with its gate at VDD, then a plain
inverter. The cap_cmim on X sits outside the cell, so every line of nitap_slewdone uses this
one cell and sets its delay by its own capacitor. OUT rises late after IN rises, because X
falls through the current of MR, which tracks MOS speed. OUT falls within a few tens of ps
after IN falls, because MP recharges X at once.} 0 -480 0 0 0.25 0.25 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=IN}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=X}
C {opin.sym} -260 -260 0 0 {name=p3 lab=OUT}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=VSS}

P 4 5 -40 -360 200 -360 200 240 -40 240 -40 -360 {dash=4}
T {Slow inverter} -30 -350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -200 0 0 {name=MP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 -200 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 80 -230 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 80 -170 0 0 {name=l3 lab=X}
C {lab_pin.sym} 80 -200 0 0 {name=l4 lab=VDD}
T {1u: recharges X in tens of ps, so the line clears at once} 100 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 0 0 0 {name=MN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 0 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 80 -30 0 0 {name=l6 lab=X}
C {lab_pin.sym} 80 30 0 0 {name=l7 lab=S}
C {lab_pin.sym} 80 0 0 0 {name=l8 lab=VSS}
T {switch only, wide so that MR sets the current} 100 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 140 0 0 {name=MR l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 140 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 80 110 0 0 {name=l10 lab=S}
C {lab_pin.sym} 80 170 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 80 140 0 0 {name=l12 lab=VSS}
T {0.5u/4u: a small current, so tens of fF of cap_cmim give ns} 100 130 0 0 0.15 0.15 {}

P 4 5 280 -360 480 -360 480 240 280 240 280 -360 {dash=4}
T {Output inverter} 290 -350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -200 0 0 {name=MPO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -200 0 0 {name=l13 lab=X}
C {lab_pin.sym} 400 -230 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 400 -170 0 0 {name=l15 lab=OUT}
C {lab_pin.sym} 400 -200 0 0 {name=l16 lab=VDD}
T {1u: OUT rises as soon as X crosses} 420 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 0 {name=MNO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 0 0 0 {name=l17 lab=X}
C {lab_pin.sym} 400 -30 0 0 {name=l18 lab=OUT}
C {lab_pin.sym} 400 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 400 0 0 0 {name=l20 lab=VSS}
T {0.5u: ratio 2:1 puts the threshold near mid-rail} 420 -10 0 0 0.15 0.15 {}
