v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
nitap_ladder    rsil reference ladder with power-down switches
------------------------------------------------------------} -620 -720 0 0 0.3 0.3 {}
T {segments: 0.5u wide, 21.5u legs, 3 bends, about 1.23 kohm each at 7 ohm/sq} 60 -120 0 0 0.2 0.2 {}
T {4 pF on T65 and T55 (12 comparator inputs each): T65 - T55 moves about 1 mV when a stage fires} 400 -120 0 0 0.2 0.2 {}
T {1 pF on the flash taps, 0.5 pF on T75 and T45, which no comparator uses} 400 -90 0 0 0.2 0.2 {}
T {Larger tap capacitors would slow the wake-up, which is already 134 ns at ss_cold.} 400 -60 0 0 0.2 0.2 {}
T {end switches: 40u PMOS and 48u NMOS pass 0.8 V and 0.4 V with under 3% of the ladder drop} -640 -160 0 0 0.2 0.2 {}
T {The clamp pulls the open ladder and every tap to VSS in power-down
so no comparator gate is left floating. No current flows because
the VREFP end is open.} -640 1020 0 0 0.2 0.2 {}
T {wire estimate} 800 520 0 0 0.2 0.2 {}

C {ipin.sym} -600 -600 0 0 {name=p1 lab=VREFP}
C {ipin.sym} -600 -560 0 0 {name=p2 lab=VREFN}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=EN}
C {opin.sym} -480 -600 0 0 {name=p4 lab=T75}
C {opin.sym} -480 -560 0 0 {name=p5 lab=T70}
C {opin.sym} -480 -520 0 0 {name=p6 lab=T65}
C {opin.sym} -480 -480 0 0 {name=p7 lab=T60}
C {opin.sym} -480 -440 0 0 {name=p8 lab=T55}
C {opin.sym} -480 -400 0 0 {name=p9 lab=T50}
C {opin.sym} -480 -360 0 0 {name=p10 lab=T45}
C {iopin.sym} -600 -480 0 0 {name=p11 lab=VDD}
C {iopin.sym} -600 -440 0 0 {name=p12 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} -400 -400 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 -400 0 0 {name=l1 lab=EN}
C {lab_pin.sym} -380 -430 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -380 -370 0 1 {name=l3 lab=ENB}
C {lab_pin.sym} -380 -400 0 1 {name=l4 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} -200 -400 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -400 0 0 {name=l5 lab=EN}
C {lab_pin.sym} -180 -430 0 1 {name=l6 lab=ENB}
C {lab_pin.sym} -180 -370 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -180 -400 0 1 {name=l8 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} -400 -200 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 -200 0 0 {name=l9 lab=EN}
C {lab_pin.sym} -380 -230 0 1 {name=l10 lab=VREFP}
C {lab_pin.sym} -380 -170 0 1 {name=l11 lab=LADDER_TOP}
C {lab_pin.sym} -380 -200 0 1 {name=l12 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=M4 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -200 0 0 {name=l13 lab=ENB}
C {lab_pin.sym} -180 -230 0 1 {name=l14 lab=VREFP}
C {lab_pin.sym} -180 -170 0 1 {name=l15 lab=LADDER_TOP}
C {lab_pin.sym} -180 -200 0 1 {name=l16 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} -400 900 0 0 {name=M5 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 900 0 0 {name=l17 lab=EN}
C {lab_pin.sym} -380 870 0 1 {name=l18 lab=LADDER_BOTTOM}
C {lab_pin.sym} -380 930 0 1 {name=l19 lab=VREFN}
C {lab_pin.sym} -380 900 0 1 {name=l20 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} -200 900 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 900 0 0 {name=l21 lab=ENB}
C {lab_pin.sym} -180 870 0 1 {name=l22 lab=LADDER_BOTTOM}
C {lab_pin.sym} -180 930 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -180 900 0 1 {name=l24 lab=VSS}

C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=21.5e-6 model=rsil body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l25 lab=LADDER_TOP}
C {lab_pin.sym} 0 30 0 0 {name=l26 lab=T75}

C {sg13g2_pr/rsil.sym} 0 100 0 0 {name=R2 w=0.5e-6 l=21.5e-6 model=rsil body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 0 70 0 0 {name=l27 lab=T75}
C {lab_pin.sym} 0 130 0 0 {name=l28 lab=T70}

C {sg13g2_pr/rsil.sym} 0 200 0 0 {name=R3 w=0.5e-6 l=21.5e-6 model=rsil body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l29 lab=T70}
C {lab_pin.sym} 0 230 0 0 {name=l30 lab=T65}

C {sg13g2_pr/rsil.sym} 0 300 0 0 {name=R4 w=0.5e-6 l=21.5e-6 model=rsil body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l31 lab=T65}
C {lab_pin.sym} 0 330 0 0 {name=l32 lab=T60}

C {sg13g2_pr/rsil.sym} 0 400 0 0 {name=R5 w=0.5e-6 l=21.5e-6 model=rsil body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l33 lab=T60}
C {lab_pin.sym} 0 430 0 0 {name=l34 lab=T55}

C {sg13g2_pr/rsil.sym} 0 500 0 0 {name=R6 w=0.5e-6 l=21.5e-6 model=rsil body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l35 lab=T55}
C {lab_pin.sym} 0 530 0 0 {name=l36 lab=T50}

C {sg13g2_pr/rsil.sym} 0 600 0 0 {name=R7 w=0.5e-6 l=21.5e-6 model=rsil body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l37 lab=T50}
C {lab_pin.sym} 0 630 0 0 {name=l38 lab=T45}

C {sg13g2_pr/rsil.sym} 0 700 0 0 {name=R8 w=0.5e-6 l=21.5e-6 model=rsil body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 0 670 0 0 {name=l39 lab=T45}
C {lab_pin.sym} 0 730 0 0 {name=l40 lab=LADDER_BOTTOM}

C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l41 lab=T75}
C {lab_pin.sym} 400 30 0 0 {name=l42 lab=VSS}

C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=C2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l43 lab=T70}
C {lab_pin.sym} 400 130 0 0 {name=l44 lab=VSS}

C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=C3 model=cap_cmim w=25.8e-6 l=25.8e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l45 lab=T65}
C {lab_pin.sym} 400 230 0 0 {name=l46 lab=VSS}

C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C4 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l47 lab=T60}
C {lab_pin.sym} 400 330 0 0 {name=l48 lab=VSS}

C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=C5 model=cap_cmim w=25.8e-6 l=25.8e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l49 lab=T55}
C {lab_pin.sym} 400 430 0 0 {name=l50 lab=VSS}

C {sg13g2_pr/cap_cmim.sym} 400 500 0 0 {name=C6 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l51 lab=T50}
C {lab_pin.sym} 400 530 0 0 {name=l52 lab=VSS}

C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=C7 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l53 lab=T45}
C {lab_pin.sym} 400 630 0 0 {name=l54 lab=VSS}

C {capa.sym} 800 200 0 0 {name=C8 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 800 170 0 0 {name=l55 lab=T65}
C {lab_pin.sym} 800 230 0 0 {name=l56 lab=VSS}

C {capa.sym} 800 400 0 0 {name=C9 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 800 370 0 0 {name=l57 lab=T55}
C {lab_pin.sym} 800 430 0 0 {name=l58 lab=VSS}

C {capa.sym} 1000 100 0 0 {name=C10 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1000 70 0 0 {name=l59 lab=T70}
C {lab_pin.sym} 1000 130 0 0 {name=l60 lab=VSS}

C {capa.sym} 1000 300 0 0 {name=C11 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1000 270 0 0 {name=l61 lab=T60}
C {lab_pin.sym} 1000 330 0 0 {name=l62 lab=VSS}

C {capa.sym} 1000 500 0 0 {name=C12 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1000 470 0 0 {name=l63 lab=T50}
C {lab_pin.sym} 1000 530 0 0 {name=l64 lab=VSS}
