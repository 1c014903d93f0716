v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
nitap_ringamp.sch    single-ended three-inverter ring amplifier
------------------------------------------------------------} 0 -1100 0 0 0.4 0.4 {}
T {Every inverter sits between a PMOS header on ENB and an NMOS footer on EN,
so no path from VDD to VSS is left when EN is low.} 0 -1000 0 0 0.3 0.3 {}
T {The dead zone is the offset between VDZP and VDZN sampled onto the coupling
caps at reset. In the dead zone A is high and B is low, so both output devices
are nearly off and the output settles on their subthreshold current.} 0 -940 0 0 0.3 0.3 {}

T {Dead-zone bias measured stable in the stage-1 harness: VDZP = vdd/2 - dz, VDZN = vdd/2 + dz
with dz = max(0.01, 0.01 + 0.4 * (1.2 - vdd)) V, which is 10 mV at tt and ff_hot and 58 mV at ss_cold.} 0 -880 0 0 0.3 0.3 {}

C {ipin.sym} 0 -800 0 0 {name=p1 lab=IN}
C {opin.sym} 0 -780 0 0 {name=p2 lab=OUT}
C {opin.sym} 0 -760 0 0 {name=p3 lab=A}
C {opin.sym} 0 -740 0 0 {name=p4 lab=B}
C {ipin.sym} 0 -720 0 0 {name=p5 lab=EN}
C {ipin.sym} 0 -700 0 0 {name=p6 lab=ENB}
C {ipin.sym} 0 -680 0 0 {name=p7 lab=VDZP}
C {ipin.sym} 0 -660 0 0 {name=p8 lab=VDZN}
C {ipin.sym} 0 -640 0 0 {name=p9 lab=VCM}
C {iopin.sym} 0 -620 0 0 {name=p10 lab=VDD}
C {iopin.sym} 0 -600 0 0 {name=p11 lab=VSS}

T {First inverter} 200 -840 0 0 0.3 0.3 {}
T {Input pair 3u/6u at L = 0.2u: more gain than minimum length and a pole still well above the output pole} 200 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -720 0 0 {name=M1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -720 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} 220 -750 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 220 -690 0 0 {name=l3 lab=H1}
C {lab_pin.sym} 220 -720 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -620 0 0 {name=M2 l=0.2u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -620 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 220 -650 0 0 {name=l6 lab=H1}
C {lab_pin.sym} 220 -590 0 0 {name=l7 lab=V1}
C {lab_pin.sym} 220 -620 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -520 0 0 {name=M3 l=0.2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -520 0 0 {name=l9 lab=IN}
C {lab_pin.sym} 220 -550 0 0 {name=l10 lab=V1}
C {lab_pin.sym} 220 -490 0 0 {name=l11 lab=F1}
C {lab_pin.sym} 220 -520 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -420 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -420 0 0 {name=l13 lab=EN}
C {lab_pin.sym} 220 -450 0 0 {name=l14 lab=F1}
C {lab_pin.sym} 220 -390 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -420 0 0 {name=l16 lab=VSS}

T {First-stage reset to VCM} 400 -840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -720 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -720 0 0 {name=l17 lab=ENB}
C {lab_pin.sym} 420 -750 0 0 {name=l18 lab=V1}
C {lab_pin.sym} 420 -690 0 0 {name=l19 lab=VCM}
C {lab_pin.sym} 420 -720 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -720 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -720 0 0 {name=l21 lab=EN}
C {lab_pin.sym} 520 -750 0 0 {name=l22 lab=V1}
C {lab_pin.sym} 520 -690 0 0 {name=l23 lab=VCM}
C {lab_pin.sym} 520 -720 0 0 {name=l24 lab=VDD}

T {Coupling caps} 400 -620 0 0 0.3 0.3 {}
T {10 fF, about twice the stage-2 gate load} 400 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -520 0 0 {name=C1 model=cap_cmim w=2.55e-6 l=2.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -550 0 0 {name=l25 lab=G2P}
C {lab_pin.sym} 400 -490 0 0 {name=l26 lab=V1}
C {sg13g2_pr/cap_cmim.sym} 500 -520 0 0 {name=C2 model=cap_cmim w=2.55e-6 l=2.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -550 0 0 {name=l27 lab=G2N}
C {lab_pin.sym} 500 -490 0 0 {name=l28 lab=V1}

T {Dead-zone bias sampling} 400 -440 0 0 0.3 0.3 {}
T {Small gates keep leakage off G2P and G2N during amplification} 400 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -320 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -320 0 0 {name=l29 lab=ENB}
C {lab_pin.sym} 420 -350 0 0 {name=l30 lab=G2P}
C {lab_pin.sym} 420 -290 0 0 {name=l31 lab=VDZP}
C {lab_pin.sym} 420 -320 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -320 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -320 0 0 {name=l33 lab=EN}
C {lab_pin.sym} 520 -350 0 0 {name=l34 lab=G2P}
C {lab_pin.sym} 520 -290 0 0 {name=l35 lab=VDZP}
C {lab_pin.sym} 520 -320 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -220 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -220 0 0 {name=l37 lab=ENB}
C {lab_pin.sym} 420 -250 0 0 {name=l38 lab=G2N}
C {lab_pin.sym} 420 -190 0 0 {name=l39 lab=VDZN}
C {lab_pin.sym} 420 -220 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -220 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -220 0 0 {name=l41 lab=EN}
C {lab_pin.sym} 520 -250 0 0 {name=l42 lab=G2N}
C {lab_pin.sym} 520 -190 0 0 {name=l43 lab=VDZN}
C {lab_pin.sym} 520 -220 0 0 {name=l44 lab=VDD}

T {Second inverter driving A} 700 -840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -720 0 0 {name=M11 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -720 0 0 {name=l45 lab=ENB}
C {lab_pin.sym} 720 -750 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 720 -690 0 0 {name=l47 lab=H2}
C {lab_pin.sym} 720 -720 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -620 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -620 0 0 {name=l49 lab=G2P}
C {lab_pin.sym} 720 -650 0 0 {name=l50 lab=H2}
C {lab_pin.sym} 720 -590 0 0 {name=l51 lab=A}
C {lab_pin.sym} 720 -620 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -520 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -520 0 0 {name=l53 lab=G2P}
C {lab_pin.sym} 720 -550 0 0 {name=l54 lab=A}
C {lab_pin.sym} 720 -490 0 0 {name=l55 lab=F2}
C {lab_pin.sym} 720 -520 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -420 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -420 0 0 {name=l57 lab=EN}
C {lab_pin.sym} 720 -450 0 0 {name=l58 lab=F2}
C {lab_pin.sym} 720 -390 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 720 -420 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -620 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -620 0 0 {name=l61 lab=EN}
C {lab_pin.sym} 820 -650 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 820 -590 0 0 {name=l63 lab=A}
C {lab_pin.sym} 820 -620 0 0 {name=l64 lab=VDD}

T {Second inverter driving B} 1000 -840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -720 0 0 {name=M16 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -720 0 0 {name=l65 lab=ENB}
C {lab_pin.sym} 1020 -750 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1020 -690 0 0 {name=l67 lab=H3}
C {lab_pin.sym} 1020 -720 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -620 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -620 0 0 {name=l69 lab=G2N}
C {lab_pin.sym} 1020 -650 0 0 {name=l70 lab=H3}
C {lab_pin.sym} 1020 -590 0 0 {name=l71 lab=B}
C {lab_pin.sym} 1020 -620 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -520 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -520 0 0 {name=l73 lab=G2N}
C {lab_pin.sym} 1020 -550 0 0 {name=l74 lab=B}
C {lab_pin.sym} 1020 -490 0 0 {name=l75 lab=F3}
C {lab_pin.sym} 1020 -520 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -420 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -420 0 0 {name=l77 lab=EN}
C {lab_pin.sym} 1020 -450 0 0 {name=l78 lab=F3}
C {lab_pin.sym} 1020 -390 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1020 -420 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -520 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -520 0 0 {name=l81 lab=ENB}
C {lab_pin.sym} 1120 -550 0 0 {name=l82 lab=B}
C {lab_pin.sym} 1120 -490 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1120 -520 0 0 {name=l84 lab=VSS}

T {Output stage} 1300 -840 0 0 0.3 0.3 {}
T {Kept small so that the output is the dominant pole. 1u/0.5u still slews 0.3 V into 0.25 pF in under 1 ns at tt} 1300 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -720 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -720 0 0 {name=l85 lab=A}
C {lab_pin.sym} 1320 -750 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 1320 -690 0 0 {name=l87 lab=OUT}
C {lab_pin.sym} 1320 -720 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -620 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -620 0 0 {name=l89 lab=B}
C {lab_pin.sym} 1320 -650 0 0 {name=l90 lab=OUT}
C {lab_pin.sym} 1320 -590 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1320 -620 0 0 {name=l92 lab=VSS}

T {Wire estimates} 1500 -840 0 0 0.3 0.3 {}
T {wire estimate} 1500 -800 0 0 0.25 0.25 {}
C {capa.sym} 1500 -720 0 0 {name=C3 m=1 value=2f}
C {lab_pin.sym} 1500 -750 0 0 {name=l93 lab=V1}
C {lab_pin.sym} 1500 -690 0 0 {name=l94 lab=VSS}
C {capa.sym} 1600 -720 0 0 {name=C4 m=1 value=1f}
C {lab_pin.sym} 1600 -750 0 0 {name=l95 lab=G2P}
C {lab_pin.sym} 1600 -690 0 0 {name=l96 lab=VSS}
C {capa.sym} 1700 -720 0 0 {name=C5 m=1 value=1f}
C {lab_pin.sym} 1700 -750 0 0 {name=l97 lab=G2N}
C {lab_pin.sym} 1700 -690 0 0 {name=l98 lab=VSS}
C {capa.sym} 1500 -620 0 0 {name=C6 m=1 value=2f}
C {lab_pin.sym} 1500 -650 0 0 {name=l99 lab=A}
C {lab_pin.sym} 1500 -590 0 0 {name=l100 lab=VSS}
C {capa.sym} 1600 -620 0 0 {name=C7 m=1 value=2f}
C {lab_pin.sym} 1600 -650 0 0 {name=l101 lab=B}
C {lab_pin.sym} 1600 -590 0 0 {name=l102 lab=VSS}
C {capa.sym} 1700 -620 0 0 {name=C8 m=1 value=5f}
C {lab_pin.sym} 1700 -650 0 0 {name=l103 lab=OUT}
C {lab_pin.sym} 1700 -590 0 0 {name=l104 lab=VSS}
C {capa.sym} 1800 -620 0 0 {name=C9 m=1 value=3f}
C {lab_pin.sym} 1800 -650 0 0 {name=l105 lab=IN}
C {lab_pin.sym} 1800 -590 0 0 {name=l106 lab=VSS}
