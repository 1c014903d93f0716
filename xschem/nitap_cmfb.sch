v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
nitap_cmfb.sch    trapped-charge common-mode feedback
------------------------------------------------------------} 0 -2000 0 0 0.4 0.4 {}
T {Both outputs are averaged onto G by two equal capacitors. G and its twin GR are reset to VCM while TT is high,
when the outputs also sit at VCM, so G - GR is 0.8 times the output common-mode error and carries no
differential term. GR has the same capacitance and reset switch as G, so the comparator's kickback and the
reset charge injection land on both inputs alike.} 0 -1900 0 0 0.3 0.3 {}
T {The StrongARM decides on SNS rising, the next stage's acknowledge, which comes after that stage's top plate and
input switches have opened and before TT resets these outputs. A high common mode pulls OL low, which charges
C_small to VREFP. C_small is shared with CM_DC (VTOP) once AMP and SNS are both low, which raises CM_DC and
lowers the output common mode of the next amplification.} 0 -1780 0 0 0.3 0.3 {}
T {C_small swings between VREFP and VREFN rather than the rails, so one fine step is about 10 fF x 0.2 V on 2 pF,
1 mV of CM_DC and 1.5 to 2 mV of output common mode. During the wake COARSE adds 120 fF, which is charged to
the rails for a step about fifty times larger. Both ends of C_small are then driven for a few ns a cycle, which
only the wake pays for.} 0 -1660 0 0 0.3 0.3 {}
C {ipin.sym} -400 -1600 0 0 {name=p1 lab=OP}
C {ipin.sym} -400 -1580 0 0 {name=p2 lab=ON}
C {ipin.sym} -400 -1560 0 0 {name=p3 lab=VCM}
C {ipin.sym} -400 -1540 0 0 {name=p4 lab=VREFP}
C {ipin.sym} -400 -1520 0 0 {name=p5 lab=VREFN}
C {ipin.sym} -400 -1500 0 0 {name=p6 lab=TT}
C {ipin.sym} -400 -1480 0 0 {name=p7 lab=TTB}
C {ipin.sym} -400 -1460 0 0 {name=p8 lab=AMP}
C {ipin.sym} -400 -1440 0 0 {name=p9 lab=SNS}
C {ipin.sym} -400 -1420 0 0 {name=p10 lab=COARSE}
C {iopin.sym} -400 -1400 0 0 {name=p11 lab=VTOP}
C {iopin.sym} -400 -1380 0 0 {name=p12 lab=VDD}
C {iopin.sym} -400 -1360 0 0 {name=p13 lab=VSS}
T {Common-mode sense} 0 -1210 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -1140 0 0 {name=C1 model=cap_cmim w=2.56e-6 l=2.56e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -1170 0 0 {name=l1 lab=OP}
C {lab_pin.sym} 0 -1110 0 0 {name=l2 lab=G}
T {10 fF, matched to C2} -20 -1095 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 100 -1140 0 0 {name=C2 model=cap_cmim w=2.56e-6 l=2.56e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -1170 0 0 {name=l3 lab=ON}
C {lab_pin.sym} 100 -1110 0 0 {name=l4 lab=G}
T {10 fF} 80 -1095 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 200 -1140 0 0 {name=C6 model=cap_cmim w=3.62e-6 l=3.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -1170 0 0 {name=l5 lab=GR}
C {lab_pin.sym} 200 -1110 0 0 {name=l6 lab=VSS}
T {20 fF, twin of C1 + C2} 180 -1095 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1140 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -1140 0 0 {name=l7 lab=TT}
C {lab_pin.sym} 320 -1170 0 0 {name=l8 lab=G}
C {lab_pin.sym} 320 -1110 0 0 {name=l9 lab=VCM}
C {lab_pin.sym} 320 -1140 0 0 {name=l10 lab=VSS}
T {reset, small for little injection} 280 -1095 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1140 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -1140 0 0 {name=l11 lab=TTB}
C {lab_pin.sym} 420 -1110 0 0 {name=l12 lab=G}
C {lab_pin.sym} 420 -1170 0 0 {name=l13 lab=VCM}
C {lab_pin.sym} 420 -1140 0 0 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -1140 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -1140 0 0 {name=l15 lab=TT}
C {lab_pin.sym} 520 -1170 0 0 {name=l16 lab=GR}
C {lab_pin.sym} 520 -1110 0 0 {name=l17 lab=VCM}
C {lab_pin.sym} 520 -1140 0 0 {name=l18 lab=VSS}
T {same as M1} 480 -1095 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1140 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -1140 0 0 {name=l19 lab=TTB}
C {lab_pin.sym} 620 -1110 0 0 {name=l20 lab=GR}
C {lab_pin.sym} 620 -1170 0 0 {name=l21 lab=VCM}
C {lab_pin.sym} 620 -1140 0 0 {name=l22 lab=VDD}
T {Sign comparator} 0 -1050 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -980 0 0 {name=M5 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -980 0 0 {name=l23 lab=G}
C {lab_pin.sym} 20 -1010 0 0 {name=l24 lab=DL}
C {lab_pin.sym} 20 -950 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} 20 -980 0 0 {name=l26 lab=VSS}
T {input pair 2u/0.26u for matching} -20 -935 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -980 0 0 {name=M6 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -980 0 0 {name=l27 lab=GR}
C {lab_pin.sym} 120 -1010 0 0 {name=l28 lab=DR}
C {lab_pin.sym} 120 -950 0 0 {name=l29 lab=TAIL}
C {lab_pin.sym} 120 -980 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -980 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -980 0 0 {name=l31 lab=SNS}
C {lab_pin.sym} 220 -1010 0 0 {name=l32 lab=TAIL}
C {lab_pin.sym} 220 -950 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 220 -980 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -980 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -980 0 0 {name=l35 lab=OR}
C {lab_pin.sym} 320 -1010 0 0 {name=l36 lab=OL}
C {lab_pin.sym} 320 -950 0 0 {name=l37 lab=DL}
C {lab_pin.sym} 320 -980 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -980 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -980 0 0 {name=l39 lab=OL}
C {lab_pin.sym} 420 -1010 0 0 {name=l40 lab=OR}
C {lab_pin.sym} 420 -950 0 0 {name=l41 lab=DR}
C {lab_pin.sym} 420 -980 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -980 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -980 0 0 {name=l43 lab=OR}
C {lab_pin.sym} 520 -950 0 0 {name=l44 lab=OL}
C {lab_pin.sym} 520 -1010 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 520 -980 0 0 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -980 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -980 0 0 {name=l47 lab=OL}
C {lab_pin.sym} 620 -950 0 0 {name=l48 lab=OR}
C {lab_pin.sym} 620 -1010 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 620 -980 0 0 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -980 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -980 0 0 {name=l51 lab=SNS}
C {lab_pin.sym} 720 -950 0 0 {name=l52 lab=OL}
C {lab_pin.sym} 720 -1010 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 720 -980 0 0 {name=l54 lab=VDD}
T {precharge while SNS is low} 680 -935 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -980 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -980 0 0 {name=l55 lab=SNS}
C {lab_pin.sym} 820 -950 0 0 {name=l56 lab=OR}
C {lab_pin.sym} 820 -1010 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 820 -980 0 0 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -980 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -980 0 0 {name=l59 lab=SNS}
C {lab_pin.sym} 920 -950 0 0 {name=l60 lab=DL}
C {lab_pin.sym} 920 -1010 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 920 -980 0 0 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -980 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -980 0 0 {name=l63 lab=SNS}
C {lab_pin.sym} 1020 -950 0 0 {name=l64 lab=DR}
C {lab_pin.sym} 1020 -1010 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1020 -980 0 0 {name=l66 lab=VDD}
T {C_small charge} 0 -890 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -820 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -820 0 0 {name=l67 lab=OR}
C {lab_pin.sym} 20 -790 0 0 {name=l68 lab=ORB}
C {lab_pin.sym} 20 -850 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 20 -820 0 0 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -820 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -820 0 0 {name=l71 lab=OR}
C {lab_pin.sym} 120 -850 0 0 {name=l72 lab=ORB}
C {lab_pin.sym} 120 -790 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 120 -820 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -820 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -820 0 0 {name=l75 lab=OL}
C {lab_pin.sym} 220 -790 0 0 {name=l76 lab=CS}
C {lab_pin.sym} 220 -850 0 0 {name=l77 lab=VREFP}
C {lab_pin.sym} 220 -820 0 0 {name=l78 lab=VDD}
T {small for little junction on CS} 180 -775 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -820 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -820 0 0 {name=l79 lab=ORB}
C {lab_pin.sym} 320 -850 0 0 {name=l80 lab=CS}
C {lab_pin.sym} 320 -790 0 0 {name=l81 lab=VREFN}
C {lab_pin.sym} 320 -820 0 0 {name=l82 lab=VSS}
T {Share gate, AMP and SNS both low} 0 -730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -660 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -660 0 0 {name=l83 lab=AMP}
C {lab_pin.sym} 20 -630 0 0 {name=l84 lab=P1}
C {lab_pin.sym} 20 -690 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 20 -660 0 0 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -660 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -660 0 0 {name=l87 lab=SNS}
C {lab_pin.sym} 120 -630 0 0 {name=l88 lab=SHARE}
C {lab_pin.sym} 120 -690 0 0 {name=l89 lab=P1}
C {lab_pin.sym} 120 -660 0 0 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -660 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -660 0 0 {name=l91 lab=AMP}
C {lab_pin.sym} 220 -690 0 0 {name=l92 lab=SHARE}
C {lab_pin.sym} 220 -630 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 220 -660 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -660 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -660 0 0 {name=l95 lab=SNS}
C {lab_pin.sym} 320 -690 0 0 {name=l96 lab=SHARE}
C {lab_pin.sym} 320 -630 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 320 -660 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -660 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -660 0 0 {name=l99 lab=SHARE}
C {lab_pin.sym} 420 -630 0 0 {name=l100 lab=SHAREB}
C {lab_pin.sym} 420 -690 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 420 -660 0 0 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -660 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -660 0 0 {name=l103 lab=SHARE}
C {lab_pin.sym} 520 -690 0 0 {name=l104 lab=SHAREB}
C {lab_pin.sym} 520 -630 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 520 -660 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -660 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -660 0 0 {name=l107 lab=SHARE}
C {lab_pin.sym} 620 -690 0 0 {name=l108 lab=CS}
C {lab_pin.sym} 620 -630 0 0 {name=l109 lab=VTOP}
C {lab_pin.sym} 620 -660 0 0 {name=l110 lab=VSS}
T {0.5u: the switch junctions set the fine step} 580 -615 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -660 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -660 0 0 {name=l111 lab=SHAREB}
C {lab_pin.sym} 720 -630 0 0 {name=l112 lab=CS}
C {lab_pin.sym} 720 -690 0 0 {name=l113 lab=VTOP}
C {lab_pin.sym} 720 -660 0 0 {name=l114 lab=VDD}
T {Coarse step} 0 -570 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -500 0 0 {name=l115 lab=COARSE}
C {lab_pin.sym} 20 -470 0 0 {name=l116 lab=COARSEB}
C {lab_pin.sym} 20 -530 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 20 -500 0 0 {name=l118 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -500 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -500 0 0 {name=l119 lab=COARSE}
C {lab_pin.sym} 120 -530 0 0 {name=l120 lab=COARSEB}
C {lab_pin.sym} 120 -470 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 120 -500 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -500 0 0 {name=l123 lab=OL}
C {lab_pin.sym} 220 -470 0 0 {name=l124 lab=CC}
C {lab_pin.sym} 220 -530 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 220 -500 0 0 {name=l126 lab=VDD}
T {the coarse step charges CC to the rails} 180 -455 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -500 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -500 0 0 {name=l127 lab=ORB}
C {lab_pin.sym} 320 -530 0 0 {name=l128 lab=CC}
C {lab_pin.sym} 320 -470 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 320 -500 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -500 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -500 0 0 {name=l131 lab=COARSE}
C {lab_pin.sym} 420 -530 0 0 {name=l132 lab=CS}
C {lab_pin.sym} 420 -470 0 0 {name=l133 lab=CC}
C {lab_pin.sym} 420 -500 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -500 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -500 0 0 {name=l135 lab=COARSEB}
C {lab_pin.sym} 520 -470 0 0 {name=l136 lab=CS}
C {lab_pin.sym} 520 -530 0 0 {name=l137 lab=CC}
C {lab_pin.sym} 520 -500 0 0 {name=l138 lab=VDD}
T {C_small, coarse C_small and C_big} 0 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -340 0 0 {name=C4 model=cap_cmim w=1.75e-6 l=1.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -370 0 0 {name=l139 lab=CS}
C {lab_pin.sym} 0 -310 0 0 {name=l140 lab=VSS}
T {5 fF} -20 -295 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 100 -340 0 0 {name=C5 model=cap_cmim w=8.9e-6 l=8.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -370 0 0 {name=l141 lab=CC}
C {lab_pin.sym} 100 -310 0 0 {name=l142 lab=VSS}
T {120 fF} 80 -295 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 200 -340 0 0 {name=C3 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -370 0 0 {name=l143 lab=VTOP}
C {lab_pin.sym} 200 -310 0 0 {name=l144 lab=VSS}
T {2 pF} 180 -295 0 0 0.12 0.12 {}
T {Wire estimates} 0 -250 0 0 0.3 0.3 {}
C {capa.sym} 0 -180 0 0 {name=C7 m=1 value=10f device="wire estimate"}
C {lab_pin.sym} 0 -210 0 0 {name=l145 lab=VTOP}
C {lab_pin.sym} 0 -150 0 0 {name=l146 lab=VSS}
T {wire estimate} -20 -135 0 0 0.12 0.12 {}
C {capa.sym} 100 -180 0 0 {name=C8 m=1 value=1f device="wire estimate"}
C {lab_pin.sym} 100 -210 0 0 {name=l147 lab=G}
C {lab_pin.sym} 100 -150 0 0 {name=l148 lab=VSS}
T {wire estimate} 80 -135 0 0 0.12 0.12 {}
C {capa.sym} 200 -180 0 0 {name=C9 m=1 value=1f device="wire estimate"}
C {lab_pin.sym} 200 -210 0 0 {name=l149 lab=GR}
C {lab_pin.sym} 200 -150 0 0 {name=l150 lab=VSS}
T {wire estimate} 180 -135 0 0 0.12 0.12 {}
C {capa.sym} 300 -180 0 0 {name=C10 m=1 value=2f device="wire estimate"}
C {lab_pin.sym} 300 -210 0 0 {name=l151 lab=CS}
C {lab_pin.sym} 300 -150 0 0 {name=l152 lab=VSS}
T {wire estimate} 280 -135 0 0 0.12 0.12 {}
