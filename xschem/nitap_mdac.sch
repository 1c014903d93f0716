v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
nitap_mdac.sch    flip-around capacitor array of stages 2-6
------------------------------------------------------------} 0 -1000 0 0 0.4 0.4 {}
T {Unit cap_cmim 6.27 x 6.27 um is 60.0 fF with the kit's edge term.} 0 -900 0 0 0.3 0.3 {}
T {Input gates (3u/6u) pass the previous residue, which sits near mid-supply, where a
1u/1u transmission gate is about 50 kohm at ss_cold. This gate gives a time constant near 0.5 ns with 60 fF there.} 0 -840 0 0 0.3 0.3 {}
T {Flip and VCM gates are half the stage-1 size for half the capacitance.} 0 -780 0 0 0.3 0.3 {}
T {Common-mode capacitors Cc, 20 fF (C/3) from each output to both summing nodes. The direct and
cross-coupled pairs cancel for the differential signal, so they add feedback for the common mode only:
common-mode gain 2C/(C + 2Cc) = 1.2, differential feedback factor about 0.35 (0.45 without them).
C/3 rather than C/2 keeps the stage inside its time budget, and 1.2 to the fifth is 2.5 over five stages.} 0 -740 0 0 0.3 0.3 {}

C {ipin.sym} 0 -600 0 0 {name=p1 lab=IP}
C {ipin.sym} 0 -580 0 0 {name=p2 lab=IN}
C {iopin.sym} 0 -560 0 0 {name=p3 lab=XP}
C {iopin.sym} 0 -540 0 0 {name=p4 lab=XN}
C {iopin.sym} 0 -520 0 0 {name=p5 lab=OP}
C {iopin.sym} 0 -500 0 0 {name=p6 lab=ON}
C {iopin.sym} 0 -480 0 0 {name=p7 lab=VTOP}
C {ipin.sym} 0 -460 0 0 {name=p8 lab=VCM}
C {ipin.sym} 0 -440 0 0 {name=p9 lab=VREFP}
C {ipin.sym} 0 -420 0 0 {name=p10 lab=VREFN}
C {ipin.sym} 0 -400 0 0 {name=p11 lab=TT}
C {ipin.sym} 0 -380 0 0 {name=p12 lab=TTB}
C {ipin.sym} 0 -360 0 0 {name=p13 lab=TI}
C {ipin.sym} 0 -340 0 0 {name=p14 lab=TIB}
C {ipin.sym} 0 -320 0 0 {name=p15 lab=AMP}
C {ipin.sym} 0 -300 0 0 {name=p16 lab=AMPB}
C {ipin.sym} 0 -280 0 0 {name=p17 lab=SHI}
C {ipin.sym} 0 -260 0 0 {name=p18 lab=SHIB}
C {ipin.sym} 0 -240 0 0 {name=p19 lab=SMID}
C {ipin.sym} 0 -220 0 0 {name=p20 lab=SMIDB}
C {ipin.sym} 0 -200 0 0 {name=p21 lab=SLO}
C {ipin.sym} 0 -180 0 0 {name=p22 lab=SLOB}
C {iopin.sym} 0 -160 0 0 {name=p23 lab=VDD}
C {iopin.sym} 0 -140 0 0 {name=p24 lab=VSS}

T {Capacitors} 200 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 200 -500 0 0 {name=C1 model=cap_cmim w=6.27e-6 l=6.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -530 0 0 {name=l1 lab=XP}
C {lab_pin.sym} 200 -470 0 0 {name=l2 lab=SP}
C {sg13g2_pr/cap_cmim.sym} 300 -500 0 0 {name=C2 model=cap_cmim w=6.27e-6 l=6.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -530 0 0 {name=l3 lab=XP}
C {lab_pin.sym} 300 -470 0 0 {name=l4 lab=FP}
C {sg13g2_pr/cap_cmim.sym} 200 -260 0 0 {name=C3 model=cap_cmim w=6.27e-6 l=6.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -290 0 0 {name=l5 lab=XN}
C {lab_pin.sym} 200 -230 0 0 {name=l6 lab=SN}
C {sg13g2_pr/cap_cmim.sym} 300 -260 0 0 {name=C4 model=cap_cmim w=6.27e-6 l=6.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -290 0 0 {name=l7 lab=XN}
C {lab_pin.sym} 300 -230 0 0 {name=l8 lab=FN}

T {Top-plate switches} 700 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -500 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -500 0 0 {name=l9 lab=TT}
C {lab_pin.sym} 720 -530 0 0 {name=l10 lab=XP}
C {lab_pin.sym} 720 -470 0 0 {name=l11 lab=VTOP}
C {lab_pin.sym} 720 -500 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -500 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -500 0 0 {name=l13 lab=TTB}
C {lab_pin.sym} 820 -530 0 0 {name=l14 lab=XP}
C {lab_pin.sym} 820 -470 0 0 {name=l15 lab=VTOP}
C {lab_pin.sym} 820 -500 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -260 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -260 0 0 {name=l17 lab=TT}
C {lab_pin.sym} 720 -290 0 0 {name=l18 lab=XN}
C {lab_pin.sym} 720 -230 0 0 {name=l19 lab=VTOP}
C {lab_pin.sym} 720 -260 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -260 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -260 0 0 {name=l21 lab=TTB}
C {lab_pin.sym} 820 -290 0 0 {name=l22 lab=XN}
C {lab_pin.sym} 820 -230 0 0 {name=l23 lab=VTOP}
C {lab_pin.sym} 820 -260 0 0 {name=l24 lab=VDD}

T {Input switches} 1000 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -500 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -500 0 0 {name=l25 lab=TI}
C {lab_pin.sym} 1020 -530 0 0 {name=l26 lab=SP}
C {lab_pin.sym} 1020 -470 0 0 {name=l27 lab=IP}
C {lab_pin.sym} 1020 -500 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -500 0 0 {name=M6 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -500 0 0 {name=l29 lab=TIB}
C {lab_pin.sym} 1120 -530 0 0 {name=l30 lab=SP}
C {lab_pin.sym} 1120 -470 0 0 {name=l31 lab=IP}
C {lab_pin.sym} 1120 -500 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -500 0 0 {name=M7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -500 0 0 {name=l33 lab=TI}
C {lab_pin.sym} 1220 -530 0 0 {name=l34 lab=FP}
C {lab_pin.sym} 1220 -470 0 0 {name=l35 lab=IP}
C {lab_pin.sym} 1220 -500 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -500 0 0 {name=M8 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -500 0 0 {name=l37 lab=TIB}
C {lab_pin.sym} 1320 -530 0 0 {name=l38 lab=FP}
C {lab_pin.sym} 1320 -470 0 0 {name=l39 lab=IP}
C {lab_pin.sym} 1320 -500 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -260 0 0 {name=M9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -260 0 0 {name=l41 lab=TI}
C {lab_pin.sym} 1020 -290 0 0 {name=l42 lab=SN}
C {lab_pin.sym} 1020 -230 0 0 {name=l43 lab=IN}
C {lab_pin.sym} 1020 -260 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -260 0 0 {name=M10 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -260 0 0 {name=l45 lab=TIB}
C {lab_pin.sym} 1120 -290 0 0 {name=l46 lab=SN}
C {lab_pin.sym} 1120 -230 0 0 {name=l47 lab=IN}
C {lab_pin.sym} 1120 -260 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -260 0 0 {name=M11 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -260 0 0 {name=l49 lab=TI}
C {lab_pin.sym} 1220 -290 0 0 {name=l50 lab=FN}
C {lab_pin.sym} 1220 -230 0 0 {name=l51 lab=IN}
C {lab_pin.sym} 1220 -260 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -260 0 0 {name=M12 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -260 0 0 {name=l53 lab=TIB}
C {lab_pin.sym} 1320 -290 0 0 {name=l54 lab=FN}
C {lab_pin.sym} 1320 -230 0 0 {name=l55 lab=IN}
C {lab_pin.sym} 1320 -260 0 0 {name=l56 lab=VDD}

T {Flip switches} 1500 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -500 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -500 0 0 {name=l57 lab=AMP}
C {lab_pin.sym} 1520 -530 0 0 {name=l58 lab=FP}
C {lab_pin.sym} 1520 -470 0 0 {name=l59 lab=OP}
C {lab_pin.sym} 1520 -500 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -500 0 0 {name=M14 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -500 0 0 {name=l61 lab=AMPB}
C {lab_pin.sym} 1620 -530 0 0 {name=l62 lab=FP}
C {lab_pin.sym} 1620 -470 0 0 {name=l63 lab=OP}
C {lab_pin.sym} 1620 -500 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -260 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -260 0 0 {name=l65 lab=AMP}
C {lab_pin.sym} 1520 -290 0 0 {name=l66 lab=FN}
C {lab_pin.sym} 1520 -230 0 0 {name=l67 lab=ON}
C {lab_pin.sym} 1520 -260 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -260 0 0 {name=M16 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -260 0 0 {name=l69 lab=AMPB}
C {lab_pin.sym} 1620 -290 0 0 {name=l70 lab=FN}
C {lab_pin.sym} 1620 -230 0 0 {name=l71 lab=ON}
C {lab_pin.sym} 1620 -260 0 0 {name=l72 lab=VDD}

T {P-side DAC} 1800 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -500 0 0 {name=M17 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -500 0 0 {name=l73 lab=SHI}
C {lab_pin.sym} 1820 -530 0 0 {name=l74 lab=SP}
C {lab_pin.sym} 1820 -470 0 0 {name=l75 lab=VREFP}
C {lab_pin.sym} 1820 -500 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -500 0 0 {name=M18 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -500 0 0 {name=l77 lab=SHIB}
C {lab_pin.sym} 1920 -530 0 0 {name=l78 lab=SP}
C {lab_pin.sym} 1920 -470 0 0 {name=l79 lab=VREFP}
C {lab_pin.sym} 1920 -500 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -500 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -500 0 0 {name=l81 lab=SMID}
C {lab_pin.sym} 2020 -530 0 0 {name=l82 lab=SP}
C {lab_pin.sym} 2020 -470 0 0 {name=l83 lab=VCM}
C {lab_pin.sym} 2020 -500 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -500 0 0 {name=M20 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -500 0 0 {name=l85 lab=SMIDB}
C {lab_pin.sym} 2120 -530 0 0 {name=l86 lab=SP}
C {lab_pin.sym} 2120 -470 0 0 {name=l87 lab=VCM}
C {lab_pin.sym} 2120 -500 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -500 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -500 0 0 {name=l89 lab=SLO}
C {lab_pin.sym} 2220 -530 0 0 {name=l90 lab=SP}
C {lab_pin.sym} 2220 -470 0 0 {name=l91 lab=VREFN}
C {lab_pin.sym} 2220 -500 0 0 {name=l92 lab=VSS}

T {N-side DAC} 1800 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -260 0 0 {name=M22 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -260 0 0 {name=l93 lab=SLO}
C {lab_pin.sym} 1820 -290 0 0 {name=l94 lab=SN}
C {lab_pin.sym} 1820 -230 0 0 {name=l95 lab=VREFP}
C {lab_pin.sym} 1820 -260 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -260 0 0 {name=M23 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -260 0 0 {name=l97 lab=SLOB}
C {lab_pin.sym} 1920 -290 0 0 {name=l98 lab=SN}
C {lab_pin.sym} 1920 -230 0 0 {name=l99 lab=VREFP}
C {lab_pin.sym} 1920 -260 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -260 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -260 0 0 {name=l101 lab=SMID}
C {lab_pin.sym} 2020 -290 0 0 {name=l102 lab=SN}
C {lab_pin.sym} 2020 -230 0 0 {name=l103 lab=VCM}
C {lab_pin.sym} 2020 -260 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -260 0 0 {name=M25 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -260 0 0 {name=l105 lab=SMIDB}
C {lab_pin.sym} 2120 -290 0 0 {name=l106 lab=SN}
C {lab_pin.sym} 2120 -230 0 0 {name=l107 lab=VCM}
C {lab_pin.sym} 2120 -260 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -260 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -260 0 0 {name=l109 lab=SHI}
C {lab_pin.sym} 2220 -290 0 0 {name=l110 lab=SN}
C {lab_pin.sym} 2220 -230 0 0 {name=l111 lab=VREFN}
C {lab_pin.sym} 2220 -260 0 0 {name=l112 lab=VSS}

T {Output reset to VCM} 2400 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -500 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -500 0 0 {name=l113 lab=TT}
C {lab_pin.sym} 2420 -530 0 0 {name=l114 lab=OP}
C {lab_pin.sym} 2420 -470 0 0 {name=l115 lab=VCM}
C {lab_pin.sym} 2420 -500 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -500 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -500 0 0 {name=l117 lab=TTB}
C {lab_pin.sym} 2520 -530 0 0 {name=l118 lab=OP}
C {lab_pin.sym} 2520 -470 0 0 {name=l119 lab=VCM}
C {lab_pin.sym} 2520 -500 0 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -260 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -260 0 0 {name=l121 lab=TT}
C {lab_pin.sym} 2420 -290 0 0 {name=l122 lab=ON}
C {lab_pin.sym} 2420 -230 0 0 {name=l123 lab=VCM}
C {lab_pin.sym} 2420 -260 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -260 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -260 0 0 {name=l125 lab=TTB}
C {lab_pin.sym} 2520 -290 0 0 {name=l126 lab=ON}
C {lab_pin.sym} 2520 -230 0 0 {name=l127 lab=VCM}
C {lab_pin.sym} 2520 -260 0 0 {name=l128 lab=VDD}

T {Wire estimates} 2700 -640 0 0 0.3 0.3 {}
T {wire estimate} 2700 -580 0 0 0.25 0.25 {}
C {capa.sym} 2700 -500 0 0 {name=C5 m=1 value=4f}
C {lab_pin.sym} 2700 -530 0 0 {name=l129 lab=XP}
C {lab_pin.sym} 2700 -470 0 0 {name=l130 lab=VSS}
C {capa.sym} 2800 -500 0 0 {name=C6 m=1 value=5f}
C {lab_pin.sym} 2800 -530 0 0 {name=l131 lab=IP}
C {lab_pin.sym} 2800 -470 0 0 {name=l132 lab=VSS}
C {capa.sym} 2900 -500 0 0 {name=C7 m=1 value=3f}
C {lab_pin.sym} 2900 -530 0 0 {name=l133 lab=SP}
C {lab_pin.sym} 2900 -470 0 0 {name=l134 lab=VSS}
C {capa.sym} 3000 -500 0 0 {name=C8 m=1 value=3f}
C {lab_pin.sym} 3000 -530 0 0 {name=l135 lab=FP}
C {lab_pin.sym} 3000 -470 0 0 {name=l136 lab=VSS}
C {capa.sym} 3100 -500 0 0 {name=C9 m=1 value=8f}
C {lab_pin.sym} 3100 -530 0 0 {name=l137 lab=OP}
C {lab_pin.sym} 3100 -470 0 0 {name=l138 lab=VSS}
T {wire estimate} 2700 -340 0 0 0.25 0.25 {}
C {capa.sym} 2700 -260 0 0 {name=C10 m=1 value=4f}
C {lab_pin.sym} 2700 -290 0 0 {name=l139 lab=XN}
C {lab_pin.sym} 2700 -230 0 0 {name=l140 lab=VSS}
C {capa.sym} 2800 -260 0 0 {name=C11 m=1 value=5f}
C {lab_pin.sym} 2800 -290 0 0 {name=l141 lab=IN}
C {lab_pin.sym} 2800 -230 0 0 {name=l142 lab=VSS}
C {capa.sym} 2900 -260 0 0 {name=C12 m=1 value=3f}
C {lab_pin.sym} 2900 -290 0 0 {name=l143 lab=SN}
C {lab_pin.sym} 2900 -230 0 0 {name=l144 lab=VSS}
C {capa.sym} 3000 -260 0 0 {name=C13 m=1 value=3f}
C {lab_pin.sym} 3000 -290 0 0 {name=l145 lab=FN}
C {lab_pin.sym} 3000 -230 0 0 {name=l146 lab=VSS}
C {capa.sym} 3100 -260 0 0 {name=C14 m=1 value=8f}
C {lab_pin.sym} 3100 -290 0 0 {name=l147 lab=ON}
C {lab_pin.sym} 3100 -230 0 0 {name=l148 lab=VSS}

T {Common-mode feedback} 200 -100 0 0 0.3 0.3 {}
T {3.62 x 3.62 um, 20 fF each, separate instances for matching} 200 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C15 model=cap_cmim w=3.62e-6 l=3.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l149 lab=XP}
C {lab_pin.sym} 200 30 0 0 {name=l150 lab=OP}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C16 model=cap_cmim w=3.62e-6 l=3.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l151 lab=XP}
C {lab_pin.sym} 300 30 0 0 {name=l152 lab=ON}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C17 model=cap_cmim w=3.62e-6 l=3.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l153 lab=XN}
C {lab_pin.sym} 400 30 0 0 {name=l154 lab=ON}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C18 model=cap_cmim w=3.62e-6 l=3.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l155 lab=XN}
C {lab_pin.sym} 500 30 0 0 {name=l156 lab=OP}
