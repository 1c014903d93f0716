v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
nitap_cmfb.sch    trapped-charge common-mode feedback
------------------------------------------------------------} 0 -1500 0 0 0.4 0.4 {}
T {Both outputs are averaged onto G by two equal capacitors. G and its twin GR are reset to VCM while TT is high,
when the outputs also sit at VCM, so G - GR follows the output common-mode error with no differential term.
GR has the same capacitance and reset switch as G, so kickback and reset injection land on both inputs alike.} 0 -1400 0 0 0.25 0.25 {}
T {The comparator decides on SNS, the next stage's acknowledge, which rises after that stage's top plate and input
switches have opened and before TT resets these outputs. A high common mode charges C_small to VREFP, and C_small
is shared with CM_DC (VTOP) once AMP and SNS are both low. C_small swings between VREFP and VREFN rather than the
rails, which keeps the fine step small (5 fF on the 2 pF of CM_DC). During the wake COARSE adds CC, charged to the rails.} 0 -1310 0 0 0.25 0.25 {}

C {ipin.sym} -400 -1100 0 0 {name=p1 lab=OP}
C {ipin.sym} -400 -1080 0 0 {name=p2 lab=ON}
C {ipin.sym} -400 -1060 0 0 {name=p3 lab=VCM}
C {ipin.sym} -400 -1040 0 0 {name=p4 lab=VREFP}
C {ipin.sym} -400 -1020 0 0 {name=p5 lab=VREFN}
C {ipin.sym} -400 -1000 0 0 {name=p6 lab=TT}
C {ipin.sym} -400 -980 0 0 {name=p7 lab=TTB}
C {ipin.sym} -400 -960 0 0 {name=p8 lab=AMP}
C {ipin.sym} -400 -940 0 0 {name=p9 lab=SNS}
C {ipin.sym} -400 -920 0 0 {name=p10 lab=COARSE}
C {iopin.sym} -400 -900 0 0 {name=p11 lab=VTOP}
C {iopin.sym} -400 -880 0 0 {name=p12 lab=VDD}
C {iopin.sym} -400 -860 0 0 {name=p13 lab=VSS}

P 4 5 -60 -1160 860 -1160 860 -980 -60 -980 -60 -1160 {dash=4}
T {Common-mode sense} -50 -1150 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -1060 0 0 {name=C1 model=cap_cmim w=2.56e-6 l=2.56e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -1090 0 0 {name=l1 lab=OP}
C {lab_pin.sym} 0 -1030 0 0 {name=l2 lab=G}
T {10 fF} 10 -1070 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 100 -1060 0 0 {name=C2 model=cap_cmim w=2.56e-6 l=2.56e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -1090 0 0 {name=l3 lab=ON}
C {lab_pin.sym} 100 -1030 0 0 {name=l4 lab=G}
T {10 fF, matched to C1} 110 -1070 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 220 -1060 0 0 {name=C6 model=cap_cmim w=3.62e-6 l=3.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 -1090 0 0 {name=l5 lab=GR}
C {lab_pin.sym} 220 -1030 0 0 {name=l6 lab=VSS}
T {20 fF, twin of C1 + C2} 230 -1070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -1060 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -1060 0 0 {name=l7 lab=TT}
C {lab_pin.sym} 400 -1090 0 0 {name=l8 lab=G}
C {lab_pin.sym} 400 -1030 0 0 {name=l9 lab=VCM}
C {lab_pin.sym} 400 -1060 0 0 {name=l10 lab=VSS}
T {resets small, for little injection} 360 -1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -1060 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -1060 0 0 {name=l11 lab=TTB}
C {lab_pin.sym} 520 -1090 0 0 {name=l12 lab=VCM}
C {lab_pin.sym} 520 -1030 0 0 {name=l13 lab=G}
C {lab_pin.sym} 520 -1060 0 0 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -1060 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -1060 0 0 {name=l15 lab=TT}
C {lab_pin.sym} 640 -1090 0 0 {name=l16 lab=GR}
C {lab_pin.sym} 640 -1030 0 0 {name=l17 lab=VCM}
C {lab_pin.sym} 640 -1060 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -1060 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -1060 0 0 {name=l19 lab=TTB}
C {lab_pin.sym} 760 -1090 0 0 {name=l20 lab=VCM}
C {lab_pin.sym} 760 -1030 0 0 {name=l21 lab=GR}
C {lab_pin.sym} 760 -1060 0 0 {name=l22 lab=VDD}

P 4 5 -60 -940 1500 -940 1500 -760 -60 -760 -60 -940 {dash=4}
T {Sign comparator, StrongARM on SNS} -50 -930 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -840 0 0 {name=M5 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -840 0 0 {name=l23 lab=G}
C {lab_pin.sym} 20 -870 0 0 {name=l24 lab=DL}
C {lab_pin.sym} 20 -810 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} 20 -840 0 0 {name=l26 lab=VSS}
T {input pair 2u/0.26u for matching} -20 -790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -840 0 0 {name=M6 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -840 0 0 {name=l27 lab=GR}
C {lab_pin.sym} 140 -870 0 0 {name=l28 lab=DR}
C {lab_pin.sym} 140 -810 0 0 {name=l29 lab=TAIL}
C {lab_pin.sym} 140 -840 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -840 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -840 0 0 {name=l31 lab=SNS}
C {lab_pin.sym} 260 -870 0 0 {name=l32 lab=TAIL}
C {lab_pin.sym} 260 -810 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 260 -840 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -840 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -840 0 0 {name=l35 lab=OR}
C {lab_pin.sym} 380 -870 0 0 {name=l36 lab=OL}
C {lab_pin.sym} 380 -810 0 0 {name=l37 lab=DL}
C {lab_pin.sym} 380 -840 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -840 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -840 0 0 {name=l39 lab=OL}
C {lab_pin.sym} 500 -870 0 0 {name=l40 lab=OR}
C {lab_pin.sym} 500 -810 0 0 {name=l41 lab=DR}
C {lab_pin.sym} 500 -840 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -840 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -840 0 0 {name=l43 lab=OR}
C {lab_pin.sym} 620 -870 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 620 -810 0 0 {name=l45 lab=OL}
C {lab_pin.sym} 620 -840 0 0 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -840 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -840 0 0 {name=l47 lab=OL}
C {lab_pin.sym} 740 -870 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 740 -810 0 0 {name=l49 lab=OR}
C {lab_pin.sym} 740 -840 0 0 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -840 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -840 0 0 {name=l51 lab=SNS}
C {lab_pin.sym} 860 -870 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 860 -810 0 0 {name=l53 lab=OL}
C {lab_pin.sym} 860 -840 0 0 {name=l54 lab=VDD}
T {precharge while SNS is low} 820 -790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -840 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -840 0 0 {name=l55 lab=SNS}
C {lab_pin.sym} 980 -870 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 980 -810 0 0 {name=l57 lab=OR}
C {lab_pin.sym} 980 -840 0 0 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -840 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -840 0 0 {name=l59 lab=SNS}
C {lab_pin.sym} 1100 -870 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 1100 -810 0 0 {name=l61 lab=DL}
C {lab_pin.sym} 1100 -840 0 0 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -840 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -840 0 0 {name=l63 lab=SNS}
C {lab_pin.sym} 1220 -870 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 1220 -810 0 0 {name=l65 lab=DR}
C {lab_pin.sym} 1220 -840 0 0 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -840 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -840 0 0 {name=l67 lab=OR}
C {lab_pin.sym} 1340 -870 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 1340 -810 0 0 {name=l69 lab=ORB}
C {lab_pin.sym} 1340 -840 0 0 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -840 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -840 0 0 {name=l71 lab=OR}
C {lab_pin.sym} 1460 -870 0 0 {name=l72 lab=ORB}
C {lab_pin.sym} 1460 -810 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1460 -840 0 0 {name=l74 lab=VSS}

P 4 5 -60 -740 260 -740 260 -560 -60 -560 -60 -740 {dash=4}
T {C_small charge} -50 -730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -640 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -640 0 0 {name=l75 lab=OL}
C {lab_pin.sym} 20 -670 0 0 {name=l76 lab=VREFP}
C {lab_pin.sym} 20 -610 0 0 {name=l77 lab=CS}
C {lab_pin.sym} 20 -640 0 0 {name=l78 lab=VDD}
T {small, for little junction on CS} -20 -590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -640 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -640 0 0 {name=l79 lab=ORB}
C {lab_pin.sym} 160 -670 0 0 {name=l80 lab=CS}
C {lab_pin.sym} 160 -610 0 0 {name=l81 lab=VREFN}
C {lab_pin.sym} 160 -640 0 0 {name=l82 lab=VSS}

P 4 5 300 -740 1300 -740 1300 -560 300 -560 300 -740 {dash=4}
T {Share to CM_DC while AMP and SNS are low} 310 -730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -640 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -640 0 0 {name=l83 lab=AMP}
C {lab_pin.sym} 380 -670 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 380 -610 0 0 {name=l85 lab=P1}
C {lab_pin.sym} 380 -640 0 0 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -640 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -640 0 0 {name=l87 lab=SNS}
C {lab_pin.sym} 500 -670 0 0 {name=l88 lab=P1}
C {lab_pin.sym} 500 -610 0 0 {name=l89 lab=SHARE}
C {lab_pin.sym} 500 -640 0 0 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -640 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -640 0 0 {name=l91 lab=AMP}
C {lab_pin.sym} 620 -670 0 0 {name=l92 lab=SHARE}
C {lab_pin.sym} 620 -610 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 620 -640 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -640 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -640 0 0 {name=l95 lab=SNS}
C {lab_pin.sym} 740 -670 0 0 {name=l96 lab=SHARE}
C {lab_pin.sym} 740 -610 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 740 -640 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -640 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -640 0 0 {name=l99 lab=SHARE}
C {lab_pin.sym} 860 -670 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 860 -610 0 0 {name=l101 lab=SHAREB}
C {lab_pin.sym} 860 -640 0 0 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -640 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -640 0 0 {name=l103 lab=SHARE}
C {lab_pin.sym} 980 -670 0 0 {name=l104 lab=SHAREB}
C {lab_pin.sym} 980 -610 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 980 -640 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -640 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -640 0 0 {name=l107 lab=SHARE}
C {lab_pin.sym} 1100 -670 0 0 {name=l108 lab=CS}
C {lab_pin.sym} 1100 -610 0 0 {name=l109 lab=VTOP}
C {lab_pin.sym} 1100 -640 0 0 {name=l110 lab=VSS}
T {0.5u: the switch junctions set the fine step} 1060 -590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -640 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -640 0 0 {name=l111 lab=SHAREB}
C {lab_pin.sym} 1220 -670 0 0 {name=l112 lab=VTOP}
C {lab_pin.sym} 1220 -610 0 0 {name=l113 lab=CS}
C {lab_pin.sym} 1220 -640 0 0 {name=l114 lab=VDD}

P 4 5 -60 -540 700 -540 700 -360 -60 -360 -60 -540 {dash=4}
T {Coarse step during the wake} -50 -530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -440 0 0 {name=l115 lab=COARSE}
C {lab_pin.sym} 20 -470 0 0 {name=l116 lab=VDD}
C {lab_pin.sym} 20 -410 0 0 {name=l117 lab=COARSEB}
C {lab_pin.sym} 20 -440 0 0 {name=l118 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -440 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -440 0 0 {name=l119 lab=COARSE}
C {lab_pin.sym} 140 -470 0 0 {name=l120 lab=COARSEB}
C {lab_pin.sym} 140 -410 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 140 -440 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -440 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -440 0 0 {name=l123 lab=OL}
C {lab_pin.sym} 260 -470 0 0 {name=l124 lab=VDD}
C {lab_pin.sym} 260 -410 0 0 {name=l125 lab=CC}
C {lab_pin.sym} 260 -440 0 0 {name=l126 lab=VDD}
T {CC is charged to the rails} 220 -390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -440 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -440 0 0 {name=l127 lab=ORB}
C {lab_pin.sym} 380 -470 0 0 {name=l128 lab=CC}
C {lab_pin.sym} 380 -410 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 380 -440 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -440 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -440 0 0 {name=l131 lab=COARSE}
C {lab_pin.sym} 500 -470 0 0 {name=l132 lab=CS}
C {lab_pin.sym} 500 -410 0 0 {name=l133 lab=CC}
C {lab_pin.sym} 500 -440 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -440 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -440 0 0 {name=l135 lab=COARSEB}
C {lab_pin.sym} 620 -470 0 0 {name=l136 lab=CC}
C {lab_pin.sym} 620 -410 0 0 {name=l137 lab=CS}
C {lab_pin.sym} 620 -440 0 0 {name=l138 lab=VDD}

P 4 5 740 -540 1300 -540 1300 -360 740 -360 740 -540 {dash=4}
T {C_small, CC and C_big} 750 -530 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 -440 0 0 {name=C4 model=cap_cmim w=1.75e-6 l=1.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -470 0 0 {name=l139 lab=CS}
C {lab_pin.sym} 800 -410 0 0 {name=l140 lab=VSS}
T {5 fF} 810 -450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 -440 0 0 {name=C5 model=cap_cmim w=8.9e-6 l=8.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -470 0 0 {name=l141 lab=CC}
C {lab_pin.sym} 960 -410 0 0 {name=l142 lab=VSS}
T {120 fF} 970 -450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1120 -440 0 0 {name=C3 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 -470 0 0 {name=l143 lab=VTOP}
C {lab_pin.sym} 1120 -410 0 0 {name=l144 lab=VSS}
T {2 pF holds CM_DC} 1130 -450 0 0 0.15 0.15 {}

P 4 5 -60 -340 400 -340 400 -160 -60 -160 -60 -340 {dash=4}
T {Wire estimates} -50 -330 0 0 0.3 0.3 {}
C {capa.sym} 0 -240 0 0 {name=C7 m=1 value=10f device="wire estimate"}
C {lab_pin.sym} 0 -270 0 0 {name=l145 lab=VTOP}
C {lab_pin.sym} 0 -210 0 0 {name=l146 lab=VSS}
C {capa.sym} 100 -240 0 0 {name=C8 m=1 value=1f device="wire estimate"}
C {lab_pin.sym} 100 -270 0 0 {name=l147 lab=G}
C {lab_pin.sym} 100 -210 0 0 {name=l148 lab=VSS}
C {capa.sym} 200 -240 0 0 {name=C9 m=1 value=1f device="wire estimate"}
C {lab_pin.sym} 200 -270 0 0 {name=l149 lab=GR}
C {lab_pin.sym} 200 -210 0 0 {name=l150 lab=VSS}
C {capa.sym} 300 -240 0 0 {name=C10 m=1 value=2f device="wire estimate"}
C {lab_pin.sym} 300 -270 0 0 {name=l151 lab=CS}
C {lab_pin.sym} 300 -210 0 0 {name=l152 lab=VSS}
