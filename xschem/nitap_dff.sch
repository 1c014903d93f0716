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
nitap_dff.sch    stage output register bit, static latch
------------------------------------------------------------} 0 -560 0 0 0.4 0.4 {}
T {Transparent while EN is high, from the stage's own request until the next stage acknowledges,
while D is steady. Q is held for the rest of the period, and the keeper keeps it static, so no
node floats in power-down.} 0 -460 0 0 0.25 0.25 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=EN}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=ENB}
C {opin.sym} -260 -240 0 0 {name=p4 lab=Q}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=VSS}

P 4 5 -40 -360 160 -360 160 140 -40 140 -40 -360 {dash=4}
T {Input gate} -30 -350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -200 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 -200 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} 80 -230 0 0 {name=l2 lab=D}
C {lab_pin.sym} 80 -170 0 0 {name=l3 lab=Q}
C {lab_pin.sym} 80 -200 0 0 {name=l4 lab=VDD}
T {0.5u, equal drive to the NMOS} 100 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 20 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 20 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 80 -10 0 0 {name=l6 lab=Q}
C {lab_pin.sym} 80 50 0 0 {name=l7 lab=D}
C {lab_pin.sym} 80 20 0 0 {name=l8 lab=VSS}

P 4 5 240 -360 440 -360 440 140 240 140 240 -360 {dash=4}
T {Output inverter} 250 -350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -200 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -200 0 0 {name=l9 lab=Q}
C {lab_pin.sym} 360 -230 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 360 -170 0 0 {name=l11 lab=QB}
C {lab_pin.sym} 360 -200 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 20 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 20 0 0 {name=l13 lab=Q}
C {lab_pin.sym} 360 -10 0 0 {name=l14 lab=QB}
C {lab_pin.sym} 360 50 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 360 20 0 0 {name=l16 lab=VSS}

P 4 5 520 -360 720 -360 720 140 520 140 520 -360 {dash=4}
T {Keeper} 530 -350 0 0 0.3 0.3 {}
T {0.15u/1u, so the input gate overrides it at once} 530 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -200 0 0 {name=M5 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -200 0 0 {name=l17 lab=QB}
C {lab_pin.sym} 640 -230 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 640 -170 0 0 {name=l19 lab=Q}
C {lab_pin.sym} 640 -200 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 20 0 0 {name=M6 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 20 0 0 {name=l21 lab=QB}
C {lab_pin.sym} 640 -10 0 0 {name=l22 lab=Q}
C {lab_pin.sym} 640 50 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 640 20 0 0 {name=l24 lab=VSS}
