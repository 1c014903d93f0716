v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {nitap_stgctl    stage sequencing, handshake and output register} 0 -2000 0 0 0.4 0.4 {}
T {SMP is set by the request REQI and cleared once the next stage acknowledges during amplification, or by RST.
AMP is set once TI has opened, both comparators are valid and the next stage is free, and it falls with SMP.
TT, TI and ACKO come down one chain, so the top plate opens before the input switches, and the previous
stage sees ACKO, and may reset its outputs, only after both have opened.} 0 -1950 0 0 0.2 0.2 {}
T {IDLE is low while SMP or AMP is high, so TT and TI close only after the flip and DAC switches have opened.
The DAC selects follow the decisions only through AMP, which waits for READY (VALH and VALL).
The register is open from REQO until ACKI rises, several gates before the detector clears TO and SDF.} 0 -1850 0 0 0.2 0.2 {}
C {ipin.sym} -400 -1600 0 0 {name=p1 lab=REQI}
C {ipin.sym} -400 -1580 0 0 {name=p2 lab=ACKI}
C {ipin.sym} -400 -1560 0 0 {name=p3 lab=VALH}
C {ipin.sym} -400 -1540 0 0 {name=p4 lab=VALL}
C {ipin.sym} -400 -1520 0 0 {name=p5 lab=RST}
C {ipin.sym} -400 -1500 0 0 {name=p6 lab=DH}
C {ipin.sym} -400 -1480 0 0 {name=p7 lab=DHB}
C {ipin.sym} -400 -1460 0 0 {name=p8 lab=DL}
C {ipin.sym} -400 -1440 0 0 {name=p9 lab=DLB}
C {ipin.sym} -400 -1420 0 0 {name=p10 lab=TOI}
C {ipin.sym} -400 -1400 0 0 {name=p11 lab=SDI}
C {ipin.sym} -400 -1380 0 0 {name=p12 lab=REQO}
C {opin.sym} -400 -1360 0 0 {name=p13 lab=ACKO}
C {opin.sym} -400 -1340 0 0 {name=p14 lab=TT}
C {opin.sym} -400 -1320 0 0 {name=p15 lab=TTB}
C {opin.sym} -400 -1300 0 0 {name=p16 lab=TI}
C {opin.sym} -400 -1280 0 0 {name=p17 lab=TIB}
C {opin.sym} -400 -1260 0 0 {name=p18 lab=AMP}
C {opin.sym} -400 -1240 0 0 {name=p19 lab=AMPB}
C {opin.sym} -400 -1220 0 0 {name=p20 lab=SHI}
C {opin.sym} -400 -1200 0 0 {name=p21 lab=SHIB}
C {opin.sym} -400 -1180 0 0 {name=p22 lab=SMID}
C {opin.sym} -400 -1160 0 0 {name=p23 lab=SMIDB}
C {opin.sym} -400 -1140 0 0 {name=p24 lab=SLO}
C {opin.sym} -400 -1120 0 0 {name=p25 lab=SLOB}
C {opin.sym} -400 -1100 0 0 {name=p26 lab=IDLE}
C {opin.sym} -400 -1080 0 0 {name=p27 lab=QH}
C {opin.sym} -400 -1060 0 0 {name=p28 lab=QL}
C {opin.sym} -400 -1040 0 0 {name=p29 lab=QTO}
C {opin.sym} -400 -1020 0 0 {name=p30 lab=QSD}
C {iopin.sym} -400 -1000 0 0 {name=p31 lab=VDD}
C {iopin.sym} -400 -980 0 0 {name=p32 lab=VSS}
T {Sample latch} 0 -1210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1140 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -1140 0 0 {name=l1 lab=REQI}
C {lab_pin.sym} 20 -1110 0 0 {name=l2 lab=N1}
C {lab_pin.sym} 20 -1170 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -1140 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -1140 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -1140 0 0 {name=l5 lab=SMP}
C {lab_pin.sym} 120 -1110 0 0 {name=l6 lab=SMPN}
C {lab_pin.sym} 120 -1170 0 0 {name=l7 lab=N1}
C {lab_pin.sym} 120 -1140 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1140 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -1140 0 0 {name=l9 lab=REQI}
C {lab_pin.sym} 220 -1170 0 0 {name=l10 lab=SMPN}
C {lab_pin.sym} 220 -1110 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 220 -1140 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1140 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -1140 0 0 {name=l13 lab=SMP}
C {lab_pin.sym} 320 -1170 0 0 {name=l14 lab=SMPN}
C {lab_pin.sym} 320 -1110 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -1140 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1140 0 0 {name=M5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -1140 0 0 {name=l17 lab=SMPN}
C {lab_pin.sym} 420 -1110 0 0 {name=l18 lab=N2}
C {lab_pin.sym} 420 -1170 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 420 -1140 0 0 {name=l20 lab=VDD}
T {three in series} 380 -1095 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -1140 0 0 {name=M6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -1140 0 0 {name=l21 lab=RST}
C {lab_pin.sym} 520 -1110 0 0 {name=l22 lab=N3}
C {lab_pin.sym} 520 -1170 0 0 {name=l23 lab=N2}
C {lab_pin.sym} 520 -1140 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1140 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -1140 0 0 {name=l25 lab=ACKI}
C {lab_pin.sym} 620 -1110 0 0 {name=l26 lab=SMP}
C {lab_pin.sym} 620 -1170 0 0 {name=l27 lab=N3}
C {lab_pin.sym} 620 -1140 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -1140 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -1140 0 0 {name=l29 lab=AMP}
C {lab_pin.sym} 720 -1110 0 0 {name=l30 lab=SMP}
C {lab_pin.sym} 720 -1170 0 0 {name=l31 lab=N3}
C {lab_pin.sym} 720 -1140 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -1140 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -1140 0 0 {name=l33 lab=SMPN}
C {lab_pin.sym} 820 -1170 0 0 {name=l34 lab=SMP}
C {lab_pin.sym} 820 -1110 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 820 -1140 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -1140 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -1140 0 0 {name=l37 lab=RST}
C {lab_pin.sym} 920 -1170 0 0 {name=l38 lab=SMP}
C {lab_pin.sym} 920 -1110 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 920 -1140 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1140 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -1140 0 0 {name=l41 lab=ACKI}
C {lab_pin.sym} 1020 -1170 0 0 {name=l42 lab=SMP}
C {lab_pin.sym} 1020 -1110 0 0 {name=l43 lab=N4}
C {lab_pin.sym} 1020 -1140 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -1140 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -1140 0 0 {name=l45 lab=AMP}
C {lab_pin.sym} 1120 -1170 0 0 {name=l46 lab=N4}
C {lab_pin.sym} 1120 -1110 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1120 -1140 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1140 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -1140 0 0 {name=l49 lab=ACKI}
C {lab_pin.sym} 1220 -1110 0 0 {name=l50 lab=ACKIB}
C {lab_pin.sym} 1220 -1170 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1220 -1140 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -1140 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -1140 0 0 {name=l53 lab=ACKI}
C {lab_pin.sym} 1320 -1170 0 0 {name=l54 lab=ACKIB}
C {lab_pin.sym} 1320 -1110 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1320 -1140 0 0 {name=l56 lab=VSS}
T {Amplify latch, set by TIB, VALH, VALL and ACKIB, held by AMP, both only while SMP} 0 -1050 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -980 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -980 0 0 {name=l57 lab=SMP}
C {lab_pin.sym} 20 -1010 0 0 {name=l58 lab=AMPN}
C {lab_pin.sym} 20 -950 0 0 {name=l59 lab=N5}
C {lab_pin.sym} 20 -980 0 0 {name=l60 lab=VSS}
T {five in series on the set path} -20 -935 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -980 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -980 0 0 {name=l61 lab=AMP}
C {lab_pin.sym} 120 -1010 0 0 {name=l62 lab=N5}
C {lab_pin.sym} 120 -950 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 120 -980 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -980 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -980 0 0 {name=l65 lab=VALH}
C {lab_pin.sym} 220 -1010 0 0 {name=l66 lab=N5}
C {lab_pin.sym} 220 -950 0 0 {name=l67 lab=N6}
C {lab_pin.sym} 220 -980 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -980 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -980 0 0 {name=l69 lab=VALL}
C {lab_pin.sym} 320 -1010 0 0 {name=l70 lab=N6}
C {lab_pin.sym} 320 -950 0 0 {name=l71 lab=N7}
C {lab_pin.sym} 320 -980 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -980 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -980 0 0 {name=l73 lab=ACKIB}
C {lab_pin.sym} 420 -1010 0 0 {name=l74 lab=N7}
C {lab_pin.sym} 420 -950 0 0 {name=l75 lab=N8}
C {lab_pin.sym} 420 -980 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -980 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -980 0 0 {name=l77 lab=TIB}
C {lab_pin.sym} 520 -1010 0 0 {name=l78 lab=N8}
C {lab_pin.sym} 520 -950 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 520 -980 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -980 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -980 0 0 {name=l81 lab=SMP}
C {lab_pin.sym} 620 -950 0 0 {name=l82 lab=AMPN}
C {lab_pin.sym} 620 -1010 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 620 -980 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -980 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -980 0 0 {name=l85 lab=AMP}
C {lab_pin.sym} 720 -950 0 0 {name=l86 lab=AMPN}
C {lab_pin.sym} 720 -1010 0 0 {name=l87 lab=N9}
C {lab_pin.sym} 720 -980 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -980 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -980 0 0 {name=l89 lab=VALH}
C {lab_pin.sym} 820 -950 0 0 {name=l90 lab=N9}
C {lab_pin.sym} 820 -1010 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 820 -980 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -980 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -980 0 0 {name=l93 lab=VALL}
C {lab_pin.sym} 920 -950 0 0 {name=l94 lab=N9}
C {lab_pin.sym} 920 -1010 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 920 -980 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -980 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -980 0 0 {name=l97 lab=ACKIB}
C {lab_pin.sym} 1020 -950 0 0 {name=l98 lab=N9}
C {lab_pin.sym} 1020 -1010 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 1020 -980 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -980 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -980 0 0 {name=l101 lab=TIB}
C {lab_pin.sym} 1120 -950 0 0 {name=l102 lab=N9}
C {lab_pin.sym} 1120 -1010 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 1120 -980 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -980 0 0 {name=M27 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -980 0 0 {name=l105 lab=AMPN}
C {lab_pin.sym} 1220 -950 0 0 {name=l106 lab=AMP}
C {lab_pin.sym} 1220 -1010 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 1220 -980 0 0 {name=l108 lab=VDD}
T {ring-amplifier enables and flip switches, about 35 fF} 1180 -935 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -980 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -980 0 0 {name=l109 lab=AMPN}
C {lab_pin.sym} 1320 -1010 0 0 {name=l110 lab=AMP}
C {lab_pin.sym} 1320 -950 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1320 -980 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -980 0 0 {name=M29 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -980 0 0 {name=l113 lab=AMP}
C {lab_pin.sym} 1420 -950 0 0 {name=l114 lab=AMPB}
C {lab_pin.sym} 1420 -1010 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 1420 -980 0 0 {name=l116 lab=VDD}
T {about 50 fF of header gates} 1380 -935 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -980 0 0 {name=M30 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -980 0 0 {name=l117 lab=AMP}
C {lab_pin.sym} 1520 -1010 0 0 {name=l118 lab=AMPB}
C {lab_pin.sym} 1520 -950 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1520 -980 0 0 {name=l120 lab=VSS}
T {Track switches and acknowledge, one chain} 0 -890 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -820 0 0 {name=M31 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -820 0 0 {name=l121 lab=SMP}
C {lab_pin.sym} 20 -790 0 0 {name=l122 lab=N10}
C {lab_pin.sym} 20 -850 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 20 -820 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -820 0 0 {name=M32 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -820 0 0 {name=l125 lab=AMP}
C {lab_pin.sym} 120 -790 0 0 {name=l126 lab=IDLE}
C {lab_pin.sym} 120 -850 0 0 {name=l127 lab=N10}
C {lab_pin.sym} 120 -820 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -820 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -820 0 0 {name=l129 lab=SMP}
C {lab_pin.sym} 220 -850 0 0 {name=l130 lab=IDLE}
C {lab_pin.sym} 220 -790 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 220 -820 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -820 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -820 0 0 {name=l133 lab=AMP}
C {lab_pin.sym} 320 -850 0 0 {name=l134 lab=IDLE}
C {lab_pin.sym} 320 -790 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 320 -820 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -820 0 0 {name=M35 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -820 0 0 {name=l137 lab=IDLE}
C {lab_pin.sym} 420 -790 0 0 {name=l138 lab=TTB}
C {lab_pin.sym} 420 -850 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 420 -820 0 0 {name=l140 lab=VDD}
T {top-plate and reset switches, 15 fF (30 fF in stage 1)} 380 -775 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -820 0 0 {name=M36 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -820 0 0 {name=l141 lab=IDLE}
C {lab_pin.sym} 520 -850 0 0 {name=l142 lab=TTB}
C {lab_pin.sym} 520 -790 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 520 -820 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -820 0 0 {name=M37 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -820 0 0 {name=l145 lab=TTB}
C {lab_pin.sym} 620 -790 0 0 {name=l146 lab=TT}
C {lab_pin.sym} 620 -850 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 620 -820 0 0 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -820 0 0 {name=M38 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -820 0 0 {name=l149 lab=TTB}
C {lab_pin.sym} 720 -850 0 0 {name=l150 lab=TT}
C {lab_pin.sym} 720 -790 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 720 -820 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -820 0 0 {name=M39 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -820 0 0 {name=l153 lab=TT}
C {lab_pin.sym} 820 -790 0 0 {name=l154 lab=TIB}
C {lab_pin.sym} 820 -850 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 820 -820 0 0 {name=l156 lab=VDD}
T {24u of input-switch PMOS gates} 780 -775 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -820 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -820 0 0 {name=l157 lab=TT}
C {lab_pin.sym} 920 -850 0 0 {name=l158 lab=TIB}
C {lab_pin.sym} 920 -790 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 920 -820 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -820 0 0 {name=M41 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -820 0 0 {name=l161 lab=TIB}
C {lab_pin.sym} 1020 -790 0 0 {name=l162 lab=TI}
C {lab_pin.sym} 1020 -850 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 1020 -820 0 0 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -820 0 0 {name=M42 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -820 0 0 {name=l165 lab=TIB}
C {lab_pin.sym} 1120 -850 0 0 {name=l166 lab=TI}
C {lab_pin.sym} 1120 -790 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 1120 -820 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -820 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -820 0 0 {name=l169 lab=TI}
C {lab_pin.sym} 1220 -790 0 0 {name=l170 lab=ACKO}
C {lab_pin.sym} 1220 -850 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 1220 -820 0 0 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -820 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -820 0 0 {name=l173 lab=TI}
C {lab_pin.sym} 1320 -850 0 0 {name=l174 lab=ACKO}
C {lab_pin.sym} 1320 -790 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 1320 -820 0 0 {name=l176 lab=VSS}
T {DAC selects} 0 -730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -660 0 0 {name=M45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -660 0 0 {name=l177 lab=AMP}
C {lab_pin.sym} 20 -630 0 0 {name=l178 lab=SHIB}
C {lab_pin.sym} 20 -690 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 20 -660 0 0 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -660 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -660 0 0 {name=l181 lab=DH}
C {lab_pin.sym} 120 -630 0 0 {name=l182 lab=SHIB}
C {lab_pin.sym} 120 -690 0 0 {name=l183 lab=VDD}
C {lab_pin.sym} 120 -660 0 0 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -660 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -660 0 0 {name=l185 lab=DH}
C {lab_pin.sym} 220 -690 0 0 {name=l186 lab=SHIB}
C {lab_pin.sym} 220 -630 0 0 {name=l187 lab=N11}
C {lab_pin.sym} 220 -660 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -660 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -660 0 0 {name=l189 lab=AMP}
C {lab_pin.sym} 320 -690 0 0 {name=l190 lab=N11}
C {lab_pin.sym} 320 -630 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 320 -660 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -660 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -660 0 0 {name=l193 lab=SHIB}
C {lab_pin.sym} 420 -630 0 0 {name=l194 lab=SHI}
C {lab_pin.sym} 420 -690 0 0 {name=l195 lab=VDD}
C {lab_pin.sym} 420 -660 0 0 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -660 0 0 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -660 0 0 {name=l197 lab=SHIB}
C {lab_pin.sym} 520 -690 0 0 {name=l198 lab=SHI}
C {lab_pin.sym} 520 -630 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 520 -660 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -660 0 0 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -660 0 0 {name=l201 lab=AMP}
C {lab_pin.sym} 620 -630 0 0 {name=l202 lab=SLOB}
C {lab_pin.sym} 620 -690 0 0 {name=l203 lab=VDD}
C {lab_pin.sym} 620 -660 0 0 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -660 0 0 {name=M52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -660 0 0 {name=l205 lab=DLB}
C {lab_pin.sym} 720 -630 0 0 {name=l206 lab=SLOB}
C {lab_pin.sym} 720 -690 0 0 {name=l207 lab=VDD}
C {lab_pin.sym} 720 -660 0 0 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -660 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -660 0 0 {name=l209 lab=DLB}
C {lab_pin.sym} 820 -690 0 0 {name=l210 lab=SLOB}
C {lab_pin.sym} 820 -630 0 0 {name=l211 lab=N12}
C {lab_pin.sym} 820 -660 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -660 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -660 0 0 {name=l213 lab=AMP}
C {lab_pin.sym} 920 -690 0 0 {name=l214 lab=N12}
C {lab_pin.sym} 920 -630 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 920 -660 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -660 0 0 {name=M55 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -660 0 0 {name=l217 lab=SLOB}
C {lab_pin.sym} 1020 -630 0 0 {name=l218 lab=SLO}
C {lab_pin.sym} 1020 -690 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} 1020 -660 0 0 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -660 0 0 {name=M56 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -660 0 0 {name=l221 lab=SLOB}
C {lab_pin.sym} 1120 -690 0 0 {name=l222 lab=SLO}
C {lab_pin.sym} 1120 -630 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 1120 -660 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -660 0 0 {name=M57 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -660 0 0 {name=l225 lab=AMP}
C {lab_pin.sym} 1220 -630 0 0 {name=l226 lab=SMIDB}
C {lab_pin.sym} 1220 -690 0 0 {name=l227 lab=VDD}
C {lab_pin.sym} 1220 -660 0 0 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -660 0 0 {name=M58 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -660 0 0 {name=l229 lab=DL}
C {lab_pin.sym} 1320 -630 0 0 {name=l230 lab=SMIDB}
C {lab_pin.sym} 1320 -690 0 0 {name=l231 lab=VDD}
C {lab_pin.sym} 1320 -660 0 0 {name=l232 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -660 0 0 {name=M59 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -660 0 0 {name=l233 lab=DHB}
C {lab_pin.sym} 1420 -630 0 0 {name=l234 lab=SMIDB}
C {lab_pin.sym} 1420 -690 0 0 {name=l235 lab=VDD}
C {lab_pin.sym} 1420 -660 0 0 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -660 0 0 {name=M60 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -660 0 0 {name=l237 lab=DL}
C {lab_pin.sym} 1520 -690 0 0 {name=l238 lab=SMIDB}
C {lab_pin.sym} 1520 -630 0 0 {name=l239 lab=N13}
C {lab_pin.sym} 1520 -660 0 0 {name=l240 lab=VSS}
T {8u of VCM-switch PMOS gates} 1480 -615 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -660 0 0 {name=M61 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -660 0 0 {name=l241 lab=DHB}
C {lab_pin.sym} 1620 -690 0 0 {name=l242 lab=N13}
C {lab_pin.sym} 1620 -630 0 0 {name=l243 lab=N14}
C {lab_pin.sym} 1620 -660 0 0 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -660 0 0 {name=M62 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -660 0 0 {name=l245 lab=AMP}
C {lab_pin.sym} 1720 -690 0 0 {name=l246 lab=N14}
C {lab_pin.sym} 1720 -630 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 1720 -660 0 0 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -660 0 0 {name=M63 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -660 0 0 {name=l249 lab=SMIDB}
C {lab_pin.sym} 1820 -630 0 0 {name=l250 lab=SMID}
C {lab_pin.sym} 1820 -690 0 0 {name=l251 lab=VDD}
C {lab_pin.sym} 1820 -660 0 0 {name=l252 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -660 0 0 {name=M64 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -660 0 0 {name=l253 lab=SMIDB}
C {lab_pin.sym} 1920 -690 0 0 {name=l254 lab=SMID}
C {lab_pin.sym} 1920 -630 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 1920 -660 0 0 {name=l256 lab=VSS}
T {Output register, open from REQO until ACKI} 0 -570 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=M65 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -500 0 0 {name=l257 lab=REQO}
C {lab_pin.sym} 20 -470 0 0 {name=l258 lab=ENB}
C {lab_pin.sym} 20 -530 0 0 {name=l259 lab=VDD}
C {lab_pin.sym} 20 -500 0 0 {name=l260 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -500 0 0 {name=M66 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -500 0 0 {name=l261 lab=ACKIB}
C {lab_pin.sym} 120 -470 0 0 {name=l262 lab=ENB}
C {lab_pin.sym} 120 -530 0 0 {name=l263 lab=VDD}
C {lab_pin.sym} 120 -500 0 0 {name=l264 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -500 0 0 {name=M67 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -500 0 0 {name=l265 lab=REQO}
C {lab_pin.sym} 220 -530 0 0 {name=l266 lab=ENB}
C {lab_pin.sym} 220 -470 0 0 {name=l267 lab=N15}
C {lab_pin.sym} 220 -500 0 0 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -500 0 0 {name=M68 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -500 0 0 {name=l269 lab=ACKIB}
C {lab_pin.sym} 320 -530 0 0 {name=l270 lab=N15}
C {lab_pin.sym} 320 -470 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 320 -500 0 0 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=M69 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -500 0 0 {name=l273 lab=ENB}
C {lab_pin.sym} 420 -470 0 0 {name=l274 lab=EN}
C {lab_pin.sym} 420 -530 0 0 {name=l275 lab=VDD}
C {lab_pin.sym} 420 -500 0 0 {name=l276 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -500 0 0 {name=M70 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -500 0 0 {name=l277 lab=ENB}
C {lab_pin.sym} 520 -530 0 0 {name=l278 lab=EN}
C {lab_pin.sym} 520 -470 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 520 -500 0 0 {name=l280 lab=VSS}
C {nitap_dff.sym} 400 -300 0 0 {name=x1}
C {lab_pin.sym} 340 -320 0 0 {name=l281 lab=DH}
C {lab_pin.sym} 340 -300 0 0 {name=l282 lab=EN}
C {lab_pin.sym} 340 -280 0 0 {name=l283 lab=ENB}
C {lab_pin.sym} 460 -300 0 0 {name=l284 lab=QH}
C {lab_pin.sym} 400 -360 0 0 {name=l285 lab=VDD}
C {lab_pin.sym} 400 -240 0 0 {name=l286 lab=VSS}
C {nitap_dff.sym} 700 -300 0 0 {name=x2}
C {lab_pin.sym} 640 -320 0 0 {name=l287 lab=DL}
C {lab_pin.sym} 640 -300 0 0 {name=l288 lab=EN}
C {lab_pin.sym} 640 -280 0 0 {name=l289 lab=ENB}
C {lab_pin.sym} 760 -300 0 0 {name=l290 lab=QL}
C {lab_pin.sym} 700 -360 0 0 {name=l291 lab=VDD}
C {lab_pin.sym} 700 -240 0 0 {name=l292 lab=VSS}
C {nitap_dff.sym} 1000 -300 0 0 {name=x3}
C {lab_pin.sym} 940 -320 0 0 {name=l293 lab=TOI}
C {lab_pin.sym} 940 -300 0 0 {name=l294 lab=EN}
C {lab_pin.sym} 940 -280 0 0 {name=l295 lab=ENB}
C {lab_pin.sym} 1060 -300 0 0 {name=l296 lab=QTO}
C {lab_pin.sym} 1000 -360 0 0 {name=l297 lab=VDD}
C {lab_pin.sym} 1000 -240 0 0 {name=l298 lab=VSS}
C {nitap_dff.sym} 1300 -300 0 0 {name=x4}
C {lab_pin.sym} 1240 -320 0 0 {name=l299 lab=SDI}
C {lab_pin.sym} 1240 -300 0 0 {name=l300 lab=EN}
C {lab_pin.sym} 1240 -280 0 0 {name=l301 lab=ENB}
C {lab_pin.sym} 1360 -300 0 0 {name=l302 lab=QSD}
C {lab_pin.sym} 1300 -360 0 0 {name=l303 lab=VDD}
C {lab_pin.sym} 1300 -240 0 0 {name=l304 lab=VSS}
T {Wire estimates} 0 -120 0 0 0.3 0.3 {}
C {capa.sym} 0 -50 0 0 {name=CW1 m=1 value=5f device="wire estimate"}
C {lab_pin.sym} 0 -80 0 0 {name=l305 lab=TT}
C {lab_pin.sym} 0 -20 0 0 {name=l306 lab=VSS}
T {wire estimate} -20 -5 0 0 0.12 0.12 {}
C {capa.sym} 100 -50 0 0 {name=CW2 m=1 value=5f device="wire estimate"}
C {lab_pin.sym} 100 -80 0 0 {name=l307 lab=TTB}
C {lab_pin.sym} 100 -20 0 0 {name=l308 lab=VSS}
T {wire estimate} 80 -5 0 0 0.12 0.12 {}
C {capa.sym} 200 -50 0 0 {name=CW3 m=1 value=5f device="wire estimate"}
C {lab_pin.sym} 200 -80 0 0 {name=l309 lab=TI}
C {lab_pin.sym} 200 -20 0 0 {name=l310 lab=VSS}
T {wire estimate} 180 -5 0 0 0.12 0.12 {}
C {capa.sym} 300 -50 0 0 {name=CW4 m=1 value=5f device="wire estimate"}
C {lab_pin.sym} 300 -80 0 0 {name=l311 lab=TIB}
C {lab_pin.sym} 300 -20 0 0 {name=l312 lab=VSS}
T {wire estimate} 280 -5 0 0 0.12 0.12 {}
C {capa.sym} 400 -50 0 0 {name=CW5 m=1 value=5f device="wire estimate"}
C {lab_pin.sym} 400 -80 0 0 {name=l313 lab=AMP}
C {lab_pin.sym} 400 -20 0 0 {name=l314 lab=VSS}
T {wire estimate} 380 -5 0 0 0.12 0.12 {}
C {capa.sym} 500 -50 0 0 {name=CW6 m=1 value=5f device="wire estimate"}
C {lab_pin.sym} 500 -80 0 0 {name=l315 lab=AMPB}
C {lab_pin.sym} 500 -20 0 0 {name=l316 lab=VSS}
T {wire estimate} 480 -5 0 0 0.12 0.12 {}
C {capa.sym} 600 -50 0 0 {name=CW7 m=1 value=5f device="wire estimate"}
C {lab_pin.sym} 600 -80 0 0 {name=l317 lab=ACKO}
C {lab_pin.sym} 600 -20 0 0 {name=l318 lab=VSS}
T {wire estimate} 580 -5 0 0 0.12 0.12 {}
C {capa.sym} 700 -50 0 0 {name=CW8 m=1 value=5f device="wire estimate"}
C {lab_pin.sym} 700 -80 0 0 {name=l319 lab=IDLE}
C {lab_pin.sym} 700 -20 0 0 {name=l320 lab=VSS}
T {wire estimate} 680 -5 0 0 0.12 0.12 {}
C {capa.sym} 800 -50 0 0 {name=CW9 m=1 value=2f device="wire estimate"}
C {lab_pin.sym} 800 -80 0 0 {name=l321 lab=REQO}
C {lab_pin.sym} 800 -20 0 0 {name=l322 lab=VSS}
T {wire estimate} 780 -5 0 0 0.12 0.12 {}
