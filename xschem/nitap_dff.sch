v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {nitap_dff    stage output register bit, static latch} 0 -400 0 0 0.4 0.4 {}
T {Transparent while EN is high. The stage opens it from its own request until the next stage acknowledges,
while D is steady, and it holds Q for the rest of the period. The keeper keeps Q static, so no node floats
in power-down. Keeper 0.15u/1u, so the transmission gate overrides it at once.} 0 -340 0 0 0.2 0.2 {}
C {ipin.sym} -400 -1600 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -1580 0 0 {name=p2 lab=EN}
C {ipin.sym} -400 -1560 0 0 {name=p3 lab=ENB}
C {opin.sym} -400 -1540 0 0 {name=p4 lab=Q}
C {iopin.sym} -400 -1520 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -1500 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=EN}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=Q}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=D}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 120 30 0 0 {name=l6 lab=Q}
C {lab_pin.sym} 120 -30 0 0 {name=l7 lab=D}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l9 lab=Q}
C {lab_pin.sym} 220 30 0 0 {name=l10 lab=QB}
C {lab_pin.sym} 220 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=Q}
C {lab_pin.sym} 320 -30 0 0 {name=l14 lab=QB}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M5 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l17 lab=QB}
C {lab_pin.sym} 420 30 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 420 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=VDD}
T {keeper} 380 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M6 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l21 lab=QB}
C {lab_pin.sym} 520 -30 0 0 {name=l22 lab=Q}
C {lab_pin.sym} 520 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l24 lab=VSS}
