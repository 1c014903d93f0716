v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {nitap_dff    true single-phase clock flip-flop, rising edge} 0 -320 0 0 0.4 0.4 {}
T {X and Y are dynamic only while the clock is high. Z would float for the rest of the period and, at
85 C, leak to mid-rail within a few hundred ns and turn the output inverter on, which cost 300 uA in
power-down. M12 and M13 keep Z from Q. They are 0.15u/1u, so the clocked stage overrides them at once.} 0 -280 0 0 0.2 0.2 {}
T {Minimum length everywhere, n 0.3u and p 0.5u. The clock is the stage's REQ with a sharp
edge and the load is one nitap_ctrl input, so speed is not the issue. Series pair M1-M2 0.6u.} 0 -220 0 0 0.2 0.2 {}
T {Wire loads: none added, every net stays inside a 6 x 4 um cell.} 0 -160 0 0 0.2 0.2 {}
C {devices/ipin.sym} 0 -400 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 0 -370 0 0 {name=p2 lab=CK}
C {devices/opin.sym} 100 -400 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} 200 -400 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 200 -370 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1g lab=D}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1d lab=n1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1s lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2g lab=CK}
C {devices/lab_pin.sym} 220 30 0 1 {name=l2d lab=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l2s lab=n1}
C {devices/lab_pin.sym} 220 0 0 1 {name=l2b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l3g lab=D}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l3d lab=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l3s lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l3b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l4g lab=CK}
C {devices/lab_pin.sym} 620 30 0 1 {name=l4d lab=Y}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l4s lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=l4b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l5g lab=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l5d lab=Y}
C {devices/lab_pin.sym} 820 30 0 1 {name=l5s lab=n2}
C {devices/lab_pin.sym} 820 0 0 1 {name=l5b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 0 0 0 {name=l6g lab=CK}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l6d lab=n2}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l6s lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l6b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l7g lab=Y}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l7d lab=Z}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l7s lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l7b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l8g lab=CK}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l8d lab=Z}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l8s lab=n3}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l8b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l9g lab=Y}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l9d lab=n3}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l9s lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l9b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l10g lab=Z}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l10d lab=Q}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l10s lab=VDD}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l10b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l11g lab=Z}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l11d lab=Q}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l11s lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l11b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=M12 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l12g lab=Q}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l12d lab=Z}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l12s lab=VDD}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l12b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M13 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l13g lab=Q}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l13d lab=Z}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l13s lab=VSS}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l13b lab=VSS}
