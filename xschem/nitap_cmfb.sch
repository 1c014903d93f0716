v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
nitap_cmfb.sch    trapped-charge common-mode feedback
------------------------------------------------------------} 0 -1200 0 0 0.4 0.4 {}
T {The StrongARM compares OP + ON against 2 x VCM on SNS rising. A high output common mode
pulls OL low, which charges C_small to VDD. That raises CM_DC (VTOP) and lowers the output
common mode at the next amplification.} 0 -1100 0 0 0.3 0.3 {}
T {C_small shares with C_big and the top plates only while AMP and SNS are both low.} 0 -1020 0 0 0.3 0.3 {}
T {C_small is 5 fF of cap_cmim plus about 9 fF of switch and wire parasitics. With 2 pF on
CM_DC and the top plates, one fine step moves the output common mode by about 8 mV.
COARSE adds 120 fF for a step about ten times larger.} 0 -980 0 0 0.3 0.3 {}

T {AMPB is not connected inside. The share gate is a NOR of AMP and SNS.} 0 -940 0 0 0.3 0.3 {}

C {ipin.sym} 0 -900 0 0 {name=p1 lab=OP}
C {ipin.sym} 0 -880 0 0 {name=p2 lab=ON}
C {ipin.sym} 0 -860 0 0 {name=p3 lab=VCM}
C {iopin.sym} 0 -840 0 0 {name=p4 lab=VTOP}
C {ipin.sym} 0 -820 0 0 {name=p5 lab=AMP}
C {ipin.sym} 0 -800 0 0 {name=p6 lab=AMPB}
C {ipin.sym} 0 -780 0 0 {name=p7 lab=SNS}
C {ipin.sym} 0 -760 0 0 {name=p8 lab=COARSE}
C {iopin.sym} 0 -740 0 0 {name=p9 lab=VDD}
C {iopin.sym} 0 -720 0 0 {name=p10 lab=VSS}

T {Sign comparator} 200 -900 0 0 0.3 0.3 {}
T {Input devices 2u x 0.26u, four separate instances for matching} 200 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -500 0 0 {name=M1 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -500 0 0 {name=l1 lab=OP}
C {lab_pin.sym} 220 -530 0 0 {name=l2 lab=DL}
C {lab_pin.sym} 220 -470 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} 220 -500 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -500 0 0 {name=M2 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -500 0 0 {name=l5 lab=ON}
C {lab_pin.sym} 320 -530 0 0 {name=l6 lab=DL}
C {lab_pin.sym} 320 -470 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 320 -500 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -500 0 0 {name=M3 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -500 0 0 {name=l9 lab=VCM}
C {lab_pin.sym} 420 -530 0 0 {name=l10 lab=DR}
C {lab_pin.sym} 420 -470 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 420 -500 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -500 0 0 {name=M4 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -500 0 0 {name=l13 lab=VCM}
C {lab_pin.sym} 520 -530 0 0 {name=l14 lab=DR}
C {lab_pin.sym} 520 -470 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 520 -500 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -400 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 330 -400 0 0 {name=l17 lab=SNS}
C {lab_pin.sym} 370 -430 0 0 {name=l18 lab=TAIL}
C {lab_pin.sym} 370 -370 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 370 -400 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -620 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -620 0 0 {name=l21 lab=OR}
C {lab_pin.sym} 220 -650 0 0 {name=l22 lab=OL}
C {lab_pin.sym} 220 -590 0 0 {name=l23 lab=DL}
C {lab_pin.sym} 220 -620 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -620 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -620 0 0 {name=l25 lab=OL}
C {lab_pin.sym} 520 -650 0 0 {name=l26 lab=OR}
C {lab_pin.sym} 520 -590 0 0 {name=l27 lab=DR}
C {lab_pin.sym} 520 -620 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -740 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -740 0 0 {name=l29 lab=OR}
C {lab_pin.sym} 220 -770 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 220 -710 0 0 {name=l31 lab=OL}
C {lab_pin.sym} 220 -740 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -740 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -740 0 0 {name=l33 lab=OL}
C {lab_pin.sym} 520 -770 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 520 -710 0 0 {name=l35 lab=OR}
C {lab_pin.sym} 520 -740 0 0 {name=l36 lab=VDD}

T {Precharge while SNS is low} 700 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -740 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -740 0 0 {name=l37 lab=SNS}
C {lab_pin.sym} 720 -770 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 720 -710 0 0 {name=l39 lab=OL}
C {lab_pin.sym} 720 -740 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -740 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -740 0 0 {name=l41 lab=SNS}
C {lab_pin.sym} 820 -770 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 820 -710 0 0 {name=l43 lab=OR}
C {lab_pin.sym} 820 -740 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -740 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -740 0 0 {name=l45 lab=SNS}
C {lab_pin.sym} 920 -770 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 920 -710 0 0 {name=l47 lab=DL}
C {lab_pin.sym} 920 -740 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -740 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -740 0 0 {name=l49 lab=SNS}
C {lab_pin.sym} 1020 -770 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1020 -710 0 0 {name=l51 lab=DR}
C {lab_pin.sym} 1020 -740 0 0 {name=l52 lab=VDD}

T {C_small charge} 700 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -500 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -500 0 0 {name=l53 lab=OR}
C {lab_pin.sym} 720 -530 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 720 -470 0 0 {name=l55 lab=ORB}
C {lab_pin.sym} 720 -500 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -400 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -400 0 0 {name=l57 lab=OR}
C {lab_pin.sym} 720 -430 0 0 {name=l58 lab=ORB}
C {lab_pin.sym} 720 -370 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 720 -400 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -500 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -500 0 0 {name=l61 lab=OL}
C {lab_pin.sym} 820 -530 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 820 -470 0 0 {name=l63 lab=CS}
C {lab_pin.sym} 820 -500 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -400 0 0 {name=l65 lab=ORB}
C {lab_pin.sym} 920 -430 0 0 {name=l66 lab=CS}
C {lab_pin.sym} 920 -370 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 920 -400 0 0 {name=l68 lab=VSS}

T {Share gate, AMP and SNS both low} 1100 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -500 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -500 0 0 {name=l69 lab=AMP}
C {lab_pin.sym} 1120 -530 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 1120 -470 0 0 {name=l71 lab=P1}
C {lab_pin.sym} 1120 -500 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -500 0 0 {name=l73 lab=SNS}
C {lab_pin.sym} 1220 -530 0 0 {name=l74 lab=P1}
C {lab_pin.sym} 1220 -470 0 0 {name=l75 lab=SHARE}
C {lab_pin.sym} 1220 -500 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -400 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -400 0 0 {name=l77 lab=AMP}
C {lab_pin.sym} 1120 -430 0 0 {name=l78 lab=SHARE}
C {lab_pin.sym} 1120 -370 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1120 -400 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -400 0 0 {name=l81 lab=SNS}
C {lab_pin.sym} 1220 -430 0 0 {name=l82 lab=SHARE}
C {lab_pin.sym} 1220 -370 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1220 -400 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -500 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -500 0 0 {name=l85 lab=SHARE}
C {lab_pin.sym} 1320 -530 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 1320 -470 0 0 {name=l87 lab=SHAREB}
C {lab_pin.sym} 1320 -500 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -400 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -400 0 0 {name=l89 lab=SHARE}
C {lab_pin.sym} 1320 -430 0 0 {name=l90 lab=SHAREB}
C {lab_pin.sym} 1320 -370 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1320 -400 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -400 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -400 0 0 {name=l93 lab=SHARE}
C {lab_pin.sym} 1420 -430 0 0 {name=l94 lab=CS}
C {lab_pin.sym} 1420 -370 0 0 {name=l95 lab=VTOP}
C {lab_pin.sym} 1420 -400 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -400 0 0 {name=l97 lab=SHAREB}
C {lab_pin.sym} 1520 -430 0 0 {name=l98 lab=CS}
C {lab_pin.sym} 1520 -370 0 0 {name=l99 lab=VTOP}
C {lab_pin.sym} 1520 -400 0 0 {name=l100 lab=VDD}

T {Coarse step} 1700 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -500 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -500 0 0 {name=l101 lab=COARSE}
C {lab_pin.sym} 1720 -530 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 1720 -470 0 0 {name=l103 lab=COARSEB}
C {lab_pin.sym} 1720 -500 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -400 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -400 0 0 {name=l105 lab=COARSE}
C {lab_pin.sym} 1720 -430 0 0 {name=l106 lab=COARSEB}
C {lab_pin.sym} 1720 -370 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1720 -400 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -400 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -400 0 0 {name=l109 lab=COARSE}
C {lab_pin.sym} 1820 -430 0 0 {name=l110 lab=CS}
C {lab_pin.sym} 1820 -370 0 0 {name=l111 lab=CC}
C {lab_pin.sym} 1820 -400 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -400 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -400 0 0 {name=l113 lab=COARSEB}
C {lab_pin.sym} 1920 -430 0 0 {name=l114 lab=CS}
C {lab_pin.sym} 1920 -370 0 0 {name=l115 lab=CC}
C {lab_pin.sym} 1920 -400 0 0 {name=l116 lab=VDD}

T {C_small, coarse C_small and C_big} 1100 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -760 0 0 {name=C1 model=cap_cmim w=1.75e-6 l=1.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -790 0 0 {name=l117 lab=CS}
C {lab_pin.sym} 1100 -730 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 -760 0 0 {name=C2 model=cap_cmim w=8.9e-6 l=8.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -790 0 0 {name=l119 lab=CC}
C {lab_pin.sym} 1200 -730 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 -760 0 0 {name=C3 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -790 0 0 {name=l121 lab=VTOP}
C {lab_pin.sym} 1300 -730 0 0 {name=l122 lab=VSS}

T {Wire estimates} 1500 -900 0 0 0.3 0.3 {}
T {wire estimate} 1500 -870 0 0 0.25 0.25 {}
C {capa.sym} 1500 -760 0 0 {name=C4 m=1 value=10f}
C {lab_pin.sym} 1500 -790 0 0 {name=l123 lab=VTOP}
C {lab_pin.sym} 1500 -730 0 0 {name=l124 lab=VSS}
C {capa.sym} 1600 -760 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 1600 -790 0 0 {name=l125 lab=OP}
C {lab_pin.sym} 1600 -730 0 0 {name=l126 lab=VSS}
C {capa.sym} 1700 -760 0 0 {name=C6 m=1 value=5f}
C {lab_pin.sym} 1700 -790 0 0 {name=l127 lab=ON}
C {lab_pin.sym} 1700 -730 0 0 {name=l128 lab=VSS}
C {capa.sym} 1800 -760 0 0 {name=C7 m=1 value=2f}
C {lab_pin.sym} 1800 -790 0 0 {name=l129 lab=CS}
C {lab_pin.sym} 1800 -730 0 0 {name=l130 lab=VSS}
