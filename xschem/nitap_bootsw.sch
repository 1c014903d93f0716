v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
nitap_bootsw    bootstrapped NMOS input switch, one side
------------------------------------------------------------} -620 -520 0 0 0.3 0.3 {}
T {main switch 4u x 0.13u: 0.2 kohm at tt, tracking time constant 60 to 100 ps into 240 fF} 560 230 0 0 0.2 0.2 {}
T {boost cap 200 fF: about ten times the gate node, so VGS stays near 0.9 VDD} 160 -130 0 0 0.2 0.2 {}
T {The charging PMOS and the gate PMOS have their wells on BOOST_TOP,
which rises to VIN + VDD while tracking.} -640 -180 0 0 0.2 0.2 {}
T {gate discharge stacked under a VDD-gated device to limit its drain voltage} -640 640 0 0 0.2 0.2 {}
T {wire estimate} 760 620 0 0 0.2 0.2 {}

C {ipin.sym} -600 -400 0 0 {name=p1 lab=VIN}
C {opin.sym} -480 -400 0 0 {name=p2 lab=VOUT}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=TRK}
C {ipin.sym} -600 -320 0 0 {name=p4 lab=TRKB}
C {iopin.sym} -480 -360 0 0 {name=p5 lab=VDD}
C {iopin.sym} -480 -320 0 0 {name=p6 lab=VSS}

C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=BOOST_TOP}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=BOOST_BOTTOM}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=GATE}
C {lab_pin.sym} 20 -230 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 20 -170 0 1 {name=l5 lab=BOOST_TOP}
C {lab_pin.sym} 20 -200 0 1 {name=l6 lab=BOOST_TOP}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=TRKB}
C {lab_pin.sym} 20 170 0 1 {name=l8 lab=BOOST_BOTTOM}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l10 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l11 lab=GATE_PULL}
C {lab_pin.sym} 420 -230 0 1 {name=l12 lab=BOOST_TOP}
C {lab_pin.sym} 420 -170 0 1 {name=l13 lab=GATE}
C {lab_pin.sym} 420 -200 0 1 {name=l14 lab=BOOST_TOP}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l15 lab=TRK}
C {lab_pin.sym} 420 -430 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 420 -370 0 1 {name=l17 lab=GATE_PULL}
C {lab_pin.sym} 420 -400 0 1 {name=l18 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l19 lab=TRK}
C {lab_pin.sym} 420 -30 0 1 {name=l20 lab=GATE_PULL}
C {lab_pin.sym} 420 30 0 1 {name=l21 lab=BOOST_BOTTOM}
C {lab_pin.sym} 420 0 0 1 {name=l22 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l23 lab=GATE}
C {lab_pin.sym} 420 170 0 1 {name=l24 lab=VIN}
C {lab_pin.sym} 420 230 0 1 {name=l25 lab=BOOST_BOTTOM}
C {lab_pin.sym} 420 200 0 1 {name=l26 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l27 lab=GATE}
C {lab_pin.sym} 620 170 0 1 {name=l28 lab=VIN}
C {lab_pin.sym} 620 230 0 1 {name=l29 lab=VOUT}
C {lab_pin.sym} 620 200 0 1 {name=l30 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 450 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 20 420 0 1 {name=l32 lab=GATE}
C {lab_pin.sym} 20 480 0 1 {name=l33 lab=OFF_STACK}
C {lab_pin.sym} 20 450 0 1 {name=l34 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l35 lab=TRKB}
C {lab_pin.sym} 20 570 0 1 {name=l36 lab=OFF_STACK}
C {lab_pin.sym} 20 630 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l38 lab=VSS}

C {capa.sym} 800 550 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 800 520 0 0 {name=l39 lab=GATE}
C {lab_pin.sym} 800 580 0 0 {name=l40 lab=VSS}

C {capa.sym} 1000 550 0 0 {name=C3 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1000 520 0 0 {name=l41 lab=VOUT}
C {lab_pin.sym} 1000 580 0 0 {name=l42 lab=VSS}
