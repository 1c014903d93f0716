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
nitap_stgctl.sch    stage sequencing, handshake and output register
------------------------------------------------------------} 0 -1500 0 0 0.4 0.4 {}
T {SMP is set by the request REQI and cleared once the next stage acknowledges during amplification, or by RST.
AMP is set once TI has opened, both comparators are valid and the next stage is free, and it falls with SMP.
TT, TI and ACKO come down one chain, so the top plate opens before the input switches, and the previous stage
sees ACKO, and may reset its outputs, only after both have opened.} 0 -1400 0 0 0.25 0.25 {}
T {IDLE is low while SMP or AMP is high, so TT and TI close only after the flip and DAC switches have opened.
The DAC selects follow the decisions only through AMP, which waits for VALH and VALL.
The register is open from REQO until ACKI rises, several gates before the detector clears TO and SDF.} 0 -1300 0 0 0.25 0.25 {}

C {ipin.sym} -400 -1100 0 0 {name=p1 lab=REQI}
C {ipin.sym} -400 -1080 0 0 {name=p2 lab=ACKI}
C {ipin.sym} -400 -1060 0 0 {name=p3 lab=VALH}
C {ipin.sym} -400 -1040 0 0 {name=p4 lab=VALL}
C {ipin.sym} -400 -1020 0 0 {name=p5 lab=RST}
C {ipin.sym} -400 -1000 0 0 {name=p6 lab=DH}
C {ipin.sym} -400 -980 0 0 {name=p7 lab=DHB}
C {ipin.sym} -400 -960 0 0 {name=p8 lab=DL}
C {ipin.sym} -400 -940 0 0 {name=p9 lab=DLB}
C {ipin.sym} -400 -920 0 0 {name=p10 lab=TOI}
C {ipin.sym} -400 -900 0 0 {name=p11 lab=SDI}
C {ipin.sym} -400 -880 0 0 {name=p12 lab=REQO}
C {opin.sym} -360 -860 0 0 {name=p13 lab=ACKO}
C {opin.sym} -360 -840 0 0 {name=p14 lab=TT}
C {opin.sym} -360 -820 0 0 {name=p15 lab=TTB}
C {opin.sym} -360 -800 0 0 {name=p16 lab=TI}
C {opin.sym} -360 -780 0 0 {name=p17 lab=TIB}
C {opin.sym} -360 -760 0 0 {name=p18 lab=AMP}
C {opin.sym} -360 -740 0 0 {name=p19 lab=AMPB}
C {opin.sym} -360 -720 0 0 {name=p20 lab=SHI}
C {opin.sym} -360 -700 0 0 {name=p21 lab=SHIB}
C {opin.sym} -360 -680 0 0 {name=p22 lab=SMID}
C {opin.sym} -360 -660 0 0 {name=p23 lab=SMIDB}
C {opin.sym} -360 -640 0 0 {name=p24 lab=SLO}
C {opin.sym} -360 -620 0 0 {name=p25 lab=SLOB}
C {opin.sym} -360 -600 0 0 {name=p26 lab=IDLE}
C {opin.sym} -360 -580 0 0 {name=p27 lab=QH}
C {opin.sym} -360 -560 0 0 {name=p28 lab=QL}
C {opin.sym} -360 -540 0 0 {name=p29 lab=QTO}
C {opin.sym} -360 -520 0 0 {name=p30 lab=QSD}
C {iopin.sym} -400 -500 0 0 {name=p31 lab=VDD}
C {iopin.sym} -400 -480 0 0 {name=p32 lab=VSS}

P 4 5 -60 -1160 1640 -1160 1640 -980 -60 -980 -60 -1160 {dash=4}
T {Sample latch, SMP set by REQI, cleared by ACKI during AMP or by RST} -50 -1150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1060 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -1060 0 0 {name=l1 lab=REQI}
C {lab_pin.sym} 20 -1090 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -1030 0 0 {name=l3 lab=N1}
C {lab_pin.sym} 20 -1060 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -1060 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -1060 0 0 {name=l5 lab=SMP}
C {lab_pin.sym} 140 -1090 0 0 {name=l6 lab=N1}
C {lab_pin.sym} 140 -1030 0 0 {name=l7 lab=SMPN}
C {lab_pin.sym} 140 -1060 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -1060 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -1060 0 0 {name=l9 lab=REQI}
C {lab_pin.sym} 260 -1090 0 0 {name=l10 lab=SMPN}
C {lab_pin.sym} 260 -1030 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 260 -1060 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -1060 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -1060 0 0 {name=l13 lab=SMP}
C {lab_pin.sym} 380 -1090 0 0 {name=l14 lab=SMPN}
C {lab_pin.sym} 380 -1030 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 380 -1060 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -1060 0 0 {name=M5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -1060 0 0 {name=l17 lab=SMPN}
C {lab_pin.sym} 500 -1090 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 500 -1030 0 0 {name=l19 lab=N2}
C {lab_pin.sym} 500 -1060 0 0 {name=l20 lab=VDD}
T {three in series} 460 -1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1060 0 0 {name=M6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -1060 0 0 {name=l21 lab=RST}
C {lab_pin.sym} 620 -1090 0 0 {name=l22 lab=N2}
C {lab_pin.sym} 620 -1030 0 0 {name=l23 lab=N3}
C {lab_pin.sym} 620 -1060 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -1060 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -1060 0 0 {name=l25 lab=ACKI}
C {lab_pin.sym} 740 -1090 0 0 {name=l26 lab=N3}
C {lab_pin.sym} 740 -1030 0 0 {name=l27 lab=SMP}
C {lab_pin.sym} 740 -1060 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -1060 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -1060 0 0 {name=l29 lab=AMP}
C {lab_pin.sym} 860 -1090 0 0 {name=l30 lab=N3}
C {lab_pin.sym} 860 -1030 0 0 {name=l31 lab=SMP}
C {lab_pin.sym} 860 -1060 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -1060 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -1060 0 0 {name=l33 lab=SMPN}
C {lab_pin.sym} 980 -1090 0 0 {name=l34 lab=SMP}
C {lab_pin.sym} 980 -1030 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 980 -1060 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -1060 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -1060 0 0 {name=l37 lab=RST}
C {lab_pin.sym} 1100 -1090 0 0 {name=l38 lab=SMP}
C {lab_pin.sym} 1100 -1030 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1100 -1060 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1060 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -1060 0 0 {name=l41 lab=ACKI}
C {lab_pin.sym} 1220 -1090 0 0 {name=l42 lab=SMP}
C {lab_pin.sym} 1220 -1030 0 0 {name=l43 lab=N4}
C {lab_pin.sym} 1220 -1060 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -1060 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -1060 0 0 {name=l45 lab=AMP}
C {lab_pin.sym} 1340 -1090 0 0 {name=l46 lab=N4}
C {lab_pin.sym} 1340 -1030 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1340 -1060 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -1060 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -1060 0 0 {name=l49 lab=ACKI}
C {lab_pin.sym} 1460 -1090 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1460 -1030 0 0 {name=l51 lab=ACKIB}
C {lab_pin.sym} 1460 -1060 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -1060 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -1060 0 0 {name=l53 lab=ACKI}
C {lab_pin.sym} 1580 -1090 0 0 {name=l54 lab=ACKIB}
C {lab_pin.sym} 1580 -1030 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1580 -1060 0 0 {name=l56 lab=VSS}

P 4 5 -60 -960 1880 -960 1880 -780 -60 -780 -60 -960 {dash=4}
T {Amplify latch, set by TIB, VALH, VALL and ACKIB, held by AMP, both only while SMP} -50 -950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -860 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -860 0 0 {name=l57 lab=SMP}
C {lab_pin.sym} 20 -890 0 0 {name=l58 lab=AMPN}
C {lab_pin.sym} 20 -830 0 0 {name=l59 lab=N5}
C {lab_pin.sym} 20 -860 0 0 {name=l60 lab=VSS}
T {five in series on the set path} -20 -810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -860 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -860 0 0 {name=l61 lab=AMP}
C {lab_pin.sym} 140 -890 0 0 {name=l62 lab=N5}
C {lab_pin.sym} 140 -830 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 140 -860 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -860 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -860 0 0 {name=l65 lab=VALH}
C {lab_pin.sym} 260 -890 0 0 {name=l66 lab=N5}
C {lab_pin.sym} 260 -830 0 0 {name=l67 lab=N6}
C {lab_pin.sym} 260 -860 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -860 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -860 0 0 {name=l69 lab=VALL}
C {lab_pin.sym} 380 -890 0 0 {name=l70 lab=N6}
C {lab_pin.sym} 380 -830 0 0 {name=l71 lab=N7}
C {lab_pin.sym} 380 -860 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -860 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -860 0 0 {name=l73 lab=ACKIB}
C {lab_pin.sym} 500 -890 0 0 {name=l74 lab=N7}
C {lab_pin.sym} 500 -830 0 0 {name=l75 lab=N8}
C {lab_pin.sym} 500 -860 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -860 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -860 0 0 {name=l77 lab=TIB}
C {lab_pin.sym} 620 -890 0 0 {name=l78 lab=N8}
C {lab_pin.sym} 620 -830 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 620 -860 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -860 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -860 0 0 {name=l81 lab=SMP}
C {lab_pin.sym} 740 -890 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 740 -830 0 0 {name=l83 lab=AMPN}
C {lab_pin.sym} 740 -860 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -860 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -860 0 0 {name=l85 lab=AMP}
C {lab_pin.sym} 860 -890 0 0 {name=l86 lab=N9}
C {lab_pin.sym} 860 -830 0 0 {name=l87 lab=AMPN}
C {lab_pin.sym} 860 -860 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -860 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -860 0 0 {name=l89 lab=VALH}
C {lab_pin.sym} 980 -890 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 980 -830 0 0 {name=l91 lab=N9}
C {lab_pin.sym} 980 -860 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -860 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -860 0 0 {name=l93 lab=VALL}
C {lab_pin.sym} 1100 -890 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 1100 -830 0 0 {name=l95 lab=N9}
C {lab_pin.sym} 1100 -860 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -860 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -860 0 0 {name=l97 lab=ACKIB}
C {lab_pin.sym} 1220 -890 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 1220 -830 0 0 {name=l99 lab=N9}
C {lab_pin.sym} 1220 -860 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -860 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -860 0 0 {name=l101 lab=TIB}
C {lab_pin.sym} 1340 -890 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 1340 -830 0 0 {name=l103 lab=N9}
C {lab_pin.sym} 1340 -860 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -860 0 0 {name=M27 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -860 0 0 {name=l105 lab=AMPN}
C {lab_pin.sym} 1460 -890 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 1460 -830 0 0 {name=l107 lab=AMP}
C {lab_pin.sym} 1460 -860 0 0 {name=l108 lab=VDD}
T {ring-amplifier enables and flip switches, about 35 fF} 1420 -810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -860 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -860 0 0 {name=l109 lab=AMPN}
C {lab_pin.sym} 1580 -890 0 0 {name=l110 lab=AMP}
C {lab_pin.sym} 1580 -830 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1580 -860 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -860 0 0 {name=M29 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -860 0 0 {name=l113 lab=AMP}
C {lab_pin.sym} 1700 -890 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 1700 -830 0 0 {name=l115 lab=AMPB}
C {lab_pin.sym} 1700 -860 0 0 {name=l116 lab=VDD}
T {about 50 fF of header gates} 1660 -795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -860 0 0 {name=M30 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -860 0 0 {name=l117 lab=AMP}
C {lab_pin.sym} 1820 -890 0 0 {name=l118 lab=AMPB}
C {lab_pin.sym} 1820 -830 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1820 -860 0 0 {name=l120 lab=VSS}

P 4 5 -60 -760 1640 -760 1640 -580 -60 -580 -60 -760 {dash=4}
T {Track switches and acknowledge, one chain: IDLE, TT, TI, ACKO} -50 -750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -660 0 0 {name=M31 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -660 0 0 {name=l121 lab=SMP}
C {lab_pin.sym} 20 -690 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 20 -630 0 0 {name=l123 lab=N10}
C {lab_pin.sym} 20 -660 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -660 0 0 {name=M32 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -660 0 0 {name=l125 lab=AMP}
C {lab_pin.sym} 140 -690 0 0 {name=l126 lab=N10}
C {lab_pin.sym} 140 -630 0 0 {name=l127 lab=IDLE}
C {lab_pin.sym} 140 -660 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -660 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -660 0 0 {name=l129 lab=SMP}
C {lab_pin.sym} 260 -690 0 0 {name=l130 lab=IDLE}
C {lab_pin.sym} 260 -630 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 260 -660 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -660 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -660 0 0 {name=l133 lab=AMP}
C {lab_pin.sym} 380 -690 0 0 {name=l134 lab=IDLE}
C {lab_pin.sym} 380 -630 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 380 -660 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -660 0 0 {name=M35 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -660 0 0 {name=l137 lab=IDLE}
C {lab_pin.sym} 500 -690 0 0 {name=l138 lab=VDD}
C {lab_pin.sym} 500 -630 0 0 {name=l139 lab=TTB}
C {lab_pin.sym} 500 -660 0 0 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -660 0 0 {name=M36 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -660 0 0 {name=l141 lab=IDLE}
C {lab_pin.sym} 620 -690 0 0 {name=l142 lab=TTB}
C {lab_pin.sym} 620 -630 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 620 -660 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -660 0 0 {name=M37 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -660 0 0 {name=l145 lab=TTB}
C {lab_pin.sym} 740 -690 0 0 {name=l146 lab=VDD}
C {lab_pin.sym} 740 -630 0 0 {name=l147 lab=TT}
C {lab_pin.sym} 740 -660 0 0 {name=l148 lab=VDD}
T {top-plate and reset switches, 15 fF (30 fF in stage 1)} 700 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -660 0 0 {name=M38 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -660 0 0 {name=l149 lab=TTB}
C {lab_pin.sym} 860 -690 0 0 {name=l150 lab=TT}
C {lab_pin.sym} 860 -630 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 860 -660 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -660 0 0 {name=M39 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -660 0 0 {name=l153 lab=TT}
C {lab_pin.sym} 980 -690 0 0 {name=l154 lab=VDD}
C {lab_pin.sym} 980 -630 0 0 {name=l155 lab=TIB}
C {lab_pin.sym} 980 -660 0 0 {name=l156 lab=VDD}
T {24u of input-switch PMOS gates} 940 -595 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -660 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -660 0 0 {name=l157 lab=TT}
C {lab_pin.sym} 1100 -690 0 0 {name=l158 lab=TIB}
C {lab_pin.sym} 1100 -630 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1100 -660 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -660 0 0 {name=M41 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -660 0 0 {name=l161 lab=TIB}
C {lab_pin.sym} 1220 -690 0 0 {name=l162 lab=VDD}
C {lab_pin.sym} 1220 -630 0 0 {name=l163 lab=TI}
C {lab_pin.sym} 1220 -660 0 0 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -660 0 0 {name=M42 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -660 0 0 {name=l165 lab=TIB}
C {lab_pin.sym} 1340 -690 0 0 {name=l166 lab=TI}
C {lab_pin.sym} 1340 -630 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 1340 -660 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -660 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -660 0 0 {name=l169 lab=TI}
C {lab_pin.sym} 1460 -690 0 0 {name=l170 lab=VDD}
C {lab_pin.sym} 1460 -630 0 0 {name=l171 lab=ACKO}
C {lab_pin.sym} 1460 -660 0 0 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -660 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -660 0 0 {name=l173 lab=TI}
C {lab_pin.sym} 1580 -690 0 0 {name=l174 lab=ACKO}
C {lab_pin.sym} 1580 -630 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 1580 -660 0 0 {name=l176 lab=VSS}

P 4 5 -60 -560 2360 -560 2360 -380 -60 -380 -60 -560 {dash=4}
T {DAC selects, through AMP only} -50 -550 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -460 0 0 {name=M45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -460 0 0 {name=l177 lab=AMP}
C {lab_pin.sym} 20 -490 0 0 {name=l178 lab=VDD}
C {lab_pin.sym} 20 -430 0 0 {name=l179 lab=SHIB}
C {lab_pin.sym} 20 -460 0 0 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -460 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -460 0 0 {name=l181 lab=DH}
C {lab_pin.sym} 140 -490 0 0 {name=l182 lab=VDD}
C {lab_pin.sym} 140 -430 0 0 {name=l183 lab=SHIB}
C {lab_pin.sym} 140 -460 0 0 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -460 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -460 0 0 {name=l185 lab=DH}
C {lab_pin.sym} 260 -490 0 0 {name=l186 lab=SHIB}
C {lab_pin.sym} 260 -430 0 0 {name=l187 lab=N11}
C {lab_pin.sym} 260 -460 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -460 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -460 0 0 {name=l189 lab=AMP}
C {lab_pin.sym} 380 -490 0 0 {name=l190 lab=N11}
C {lab_pin.sym} 380 -430 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 380 -460 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -460 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -460 0 0 {name=l193 lab=SHIB}
C {lab_pin.sym} 500 -490 0 0 {name=l194 lab=VDD}
C {lab_pin.sym} 500 -430 0 0 {name=l195 lab=SHI}
C {lab_pin.sym} 500 -460 0 0 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -460 0 0 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -460 0 0 {name=l197 lab=SHIB}
C {lab_pin.sym} 620 -490 0 0 {name=l198 lab=SHI}
C {lab_pin.sym} 620 -430 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 620 -460 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -460 0 0 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -460 0 0 {name=l201 lab=AMP}
C {lab_pin.sym} 740 -490 0 0 {name=l202 lab=VDD}
C {lab_pin.sym} 740 -430 0 0 {name=l203 lab=SLOB}
C {lab_pin.sym} 740 -460 0 0 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -460 0 0 {name=M52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -460 0 0 {name=l205 lab=DLB}
C {lab_pin.sym} 860 -490 0 0 {name=l206 lab=VDD}
C {lab_pin.sym} 860 -430 0 0 {name=l207 lab=SLOB}
C {lab_pin.sym} 860 -460 0 0 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -460 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -460 0 0 {name=l209 lab=DLB}
C {lab_pin.sym} 980 -490 0 0 {name=l210 lab=SLOB}
C {lab_pin.sym} 980 -430 0 0 {name=l211 lab=N12}
C {lab_pin.sym} 980 -460 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -460 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -460 0 0 {name=l213 lab=AMP}
C {lab_pin.sym} 1100 -490 0 0 {name=l214 lab=N12}
C {lab_pin.sym} 1100 -430 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 1100 -460 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -460 0 0 {name=M55 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -460 0 0 {name=l217 lab=SLOB}
C {lab_pin.sym} 1220 -490 0 0 {name=l218 lab=VDD}
C {lab_pin.sym} 1220 -430 0 0 {name=l219 lab=SLO}
C {lab_pin.sym} 1220 -460 0 0 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -460 0 0 {name=M56 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -460 0 0 {name=l221 lab=SLOB}
C {lab_pin.sym} 1340 -490 0 0 {name=l222 lab=SLO}
C {lab_pin.sym} 1340 -430 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 1340 -460 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -460 0 0 {name=M57 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -460 0 0 {name=l225 lab=AMP}
C {lab_pin.sym} 1460 -490 0 0 {name=l226 lab=VDD}
C {lab_pin.sym} 1460 -430 0 0 {name=l227 lab=SMIDB}
C {lab_pin.sym} 1460 -460 0 0 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -460 0 0 {name=M58 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -460 0 0 {name=l229 lab=DL}
C {lab_pin.sym} 1580 -490 0 0 {name=l230 lab=VDD}
C {lab_pin.sym} 1580 -430 0 0 {name=l231 lab=SMIDB}
C {lab_pin.sym} 1580 -460 0 0 {name=l232 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -460 0 0 {name=M59 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -460 0 0 {name=l233 lab=DHB}
C {lab_pin.sym} 1700 -490 0 0 {name=l234 lab=VDD}
C {lab_pin.sym} 1700 -430 0 0 {name=l235 lab=SMIDB}
C {lab_pin.sym} 1700 -460 0 0 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -460 0 0 {name=M60 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -460 0 0 {name=l237 lab=DL}
C {lab_pin.sym} 1820 -490 0 0 {name=l238 lab=SMIDB}
C {lab_pin.sym} 1820 -430 0 0 {name=l239 lab=N13}
C {lab_pin.sym} 1820 -460 0 0 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -460 0 0 {name=M61 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -460 0 0 {name=l241 lab=DHB}
C {lab_pin.sym} 1940 -490 0 0 {name=l242 lab=N13}
C {lab_pin.sym} 1940 -430 0 0 {name=l243 lab=N14}
C {lab_pin.sym} 1940 -460 0 0 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -460 0 0 {name=M62 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -460 0 0 {name=l245 lab=AMP}
C {lab_pin.sym} 2060 -490 0 0 {name=l246 lab=N14}
C {lab_pin.sym} 2060 -430 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 2060 -460 0 0 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -460 0 0 {name=M63 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 -460 0 0 {name=l249 lab=SMIDB}
C {lab_pin.sym} 2180 -490 0 0 {name=l250 lab=VDD}
C {lab_pin.sym} 2180 -430 0 0 {name=l251 lab=SMID}
C {lab_pin.sym} 2180 -460 0 0 {name=l252 lab=VDD}
T {8u of VCM-switch PMOS gates} 2140 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -460 0 0 {name=M64 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -460 0 0 {name=l253 lab=SMIDB}
C {lab_pin.sym} 2300 -490 0 0 {name=l254 lab=SMID}
C {lab_pin.sym} 2300 -430 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 2300 -460 0 0 {name=l256 lab=VSS}

P 4 5 -60 -360 1840 -360 1840 -180 -60 -180 -60 -360 {dash=4}
T {Output register, open from REQO until ACKI} -50 -350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=M65 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -260 0 0 {name=l257 lab=REQO}
C {lab_pin.sym} 20 -290 0 0 {name=l258 lab=VDD}
C {lab_pin.sym} 20 -230 0 0 {name=l259 lab=ENB}
C {lab_pin.sym} 20 -260 0 0 {name=l260 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -260 0 0 {name=M66 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -260 0 0 {name=l261 lab=ACKIB}
C {lab_pin.sym} 140 -290 0 0 {name=l262 lab=VDD}
C {lab_pin.sym} 140 -230 0 0 {name=l263 lab=ENB}
C {lab_pin.sym} 140 -260 0 0 {name=l264 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -260 0 0 {name=M67 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -260 0 0 {name=l265 lab=REQO}
C {lab_pin.sym} 260 -290 0 0 {name=l266 lab=ENB}
C {lab_pin.sym} 260 -230 0 0 {name=l267 lab=N15}
C {lab_pin.sym} 260 -260 0 0 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -260 0 0 {name=M68 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -260 0 0 {name=l269 lab=ACKIB}
C {lab_pin.sym} 380 -290 0 0 {name=l270 lab=N15}
C {lab_pin.sym} 380 -230 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 380 -260 0 0 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -260 0 0 {name=M69 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -260 0 0 {name=l273 lab=ENB}
C {lab_pin.sym} 500 -290 0 0 {name=l274 lab=VDD}
C {lab_pin.sym} 500 -230 0 0 {name=l275 lab=EN}
C {lab_pin.sym} 500 -260 0 0 {name=l276 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -260 0 0 {name=M70 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -260 0 0 {name=l277 lab=ENB}
C {lab_pin.sym} 620 -290 0 0 {name=l278 lab=EN}
C {lab_pin.sym} 620 -230 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 620 -260 0 0 {name=l280 lab=VSS}
C {nitap_dff.sym} 800 -260 0 0 {name=x1}
C {lab_pin.sym} 740 -280 0 0 {name=l281 lab=DH}
C {lab_pin.sym} 740 -260 0 0 {name=l282 lab=EN}
C {lab_pin.sym} 740 -240 0 0 {name=l283 lab=ENB}
C {lab_pin.sym} 860 -260 0 0 {name=l284 lab=QH}
C {lab_pin.sym} 800 -320 0 0 {name=l285 lab=VDD}
C {lab_pin.sym} 800 -200 0 0 {name=l286 lab=VSS}
C {nitap_dff.sym} 1040 -260 0 0 {name=x2}
C {lab_pin.sym} 980 -280 0 0 {name=l287 lab=DL}
C {lab_pin.sym} 980 -260 0 0 {name=l288 lab=EN}
C {lab_pin.sym} 980 -240 0 0 {name=l289 lab=ENB}
C {lab_pin.sym} 1100 -260 0 0 {name=l290 lab=QL}
C {lab_pin.sym} 1040 -320 0 0 {name=l291 lab=VDD}
C {lab_pin.sym} 1040 -200 0 0 {name=l292 lab=VSS}
C {nitap_dff.sym} 1280 -260 0 0 {name=x3}
C {lab_pin.sym} 1220 -280 0 0 {name=l293 lab=TOI}
C {lab_pin.sym} 1220 -260 0 0 {name=l294 lab=EN}
C {lab_pin.sym} 1220 -240 0 0 {name=l295 lab=ENB}
C {lab_pin.sym} 1340 -260 0 0 {name=l296 lab=QTO}
C {lab_pin.sym} 1280 -320 0 0 {name=l297 lab=VDD}
C {lab_pin.sym} 1280 -200 0 0 {name=l298 lab=VSS}
C {nitap_dff.sym} 1520 -260 0 0 {name=x4}
C {lab_pin.sym} 1460 -280 0 0 {name=l299 lab=SDI}
C {lab_pin.sym} 1460 -260 0 0 {name=l300 lab=EN}
C {lab_pin.sym} 1460 -240 0 0 {name=l301 lab=ENB}
C {lab_pin.sym} 1580 -260 0 0 {name=l302 lab=QSD}
C {lab_pin.sym} 1520 -320 0 0 {name=l303 lab=VDD}
C {lab_pin.sym} 1520 -200 0 0 {name=l304 lab=VSS}

P 4 5 -60 -160 940 -160 940 20 -60 20 -60 -160 {dash=4}
T {Wire estimates} -50 -150 0 0 0.3 0.3 {}
C {capa.sym} 0 -60 0 0 {name=CW1 m=1 value=5f device="wire estimate"}
C {lab_pin.sym} 0 -90 0 0 {name=l305 lab=TT}
C {lab_pin.sym} 0 -30 0 0 {name=l306 lab=VSS}
C {capa.sym} 100 -60 0 0 {name=CW2 m=1 value=5f device="wire estimate"}
C {lab_pin.sym} 100 -90 0 0 {name=l307 lab=TTB}
C {lab_pin.sym} 100 -30 0 0 {name=l308 lab=VSS}
C {capa.sym} 200 -60 0 0 {name=CW3 m=1 value=5f device="wire estimate"}
C {lab_pin.sym} 200 -90 0 0 {name=l309 lab=TI}
C {lab_pin.sym} 200 -30 0 0 {name=l310 lab=VSS}
C {capa.sym} 300 -60 0 0 {name=CW4 m=1 value=5f device="wire estimate"}
C {lab_pin.sym} 300 -90 0 0 {name=l311 lab=TIB}
C {lab_pin.sym} 300 -30 0 0 {name=l312 lab=VSS}
C {capa.sym} 400 -60 0 0 {name=CW5 m=1 value=5f device="wire estimate"}
C {lab_pin.sym} 400 -90 0 0 {name=l313 lab=AMP}
C {lab_pin.sym} 400 -30 0 0 {name=l314 lab=VSS}
C {capa.sym} 500 -60 0 0 {name=CW6 m=1 value=5f device="wire estimate"}
C {lab_pin.sym} 500 -90 0 0 {name=l315 lab=AMPB}
C {lab_pin.sym} 500 -30 0 0 {name=l316 lab=VSS}
C {capa.sym} 600 -60 0 0 {name=CW7 m=1 value=5f device="wire estimate"}
C {lab_pin.sym} 600 -90 0 0 {name=l317 lab=ACKO}
C {lab_pin.sym} 600 -30 0 0 {name=l318 lab=VSS}
C {capa.sym} 700 -60 0 0 {name=CW8 m=1 value=5f device="wire estimate"}
C {lab_pin.sym} 700 -90 0 0 {name=l319 lab=IDLE}
C {lab_pin.sym} 700 -30 0 0 {name=l320 lab=VSS}
C {capa.sym} 800 -60 0 0 {name=CW9 m=1 value=2f device="wire estimate"}
C {lab_pin.sym} 800 -90 0 0 {name=l321 lab=REQO}
C {lab_pin.sym} 800 -30 0 0 {name=l322 lab=VSS}
