v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
nitap_ringamp.sch    single-ended three-inverter ring amplifier
------------------------------------------------------------} 0 -1300 0 0 0.4 0.4 {}
T {Each second-stage branch drives a diode-connected device that mirrors onto the
output device, so the output current near balance is a copy of a weak-inversion
current set by the dead-zone bias sampled onto G2P and G2N. The output devices
are never cut off, and the loop is stable because their transconductance is low
near balance, not because the output stage is off.} 0 -1200 0 0 0.3 0.3 {}
T {The second stage and the output stage are powered by EN while G2P, G2N and V1
are still held. The first stage is powered and the holds are released about
0.2 ns later on END, so the enable step lands on held nodes only.} 0 -1080 0 0 0.3 0.3 {}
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
T {Input pair 6u/3u at L = 0.2u for gain, powered on END} 200 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -720 0 0 {name=M1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -720 0 0 {name=l1 lab=ENDB}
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
C {lab_pin.sym} 180 -420 0 0 {name=l13 lab=END}
C {lab_pin.sym} 220 -450 0 0 {name=l14 lab=F1}
C {lab_pin.sym} 220 -390 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -420 0 0 {name=l16 lab=VSS}
T {First-stage reset to VCM} 400 -840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -720 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -720 0 0 {name=l17 lab=ENDB}
C {lab_pin.sym} 420 -750 0 0 {name=l18 lab=V1}
C {lab_pin.sym} 420 -690 0 0 {name=l19 lab=VCM}
C {lab_pin.sym} 420 -720 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -720 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -720 0 0 {name=l21 lab=END}
C {lab_pin.sym} 520 -750 0 0 {name=l22 lab=VCM}
C {lab_pin.sym} 520 -690 0 0 {name=l23 lab=V1}
C {lab_pin.sym} 520 -720 0 0 {name=l24 lab=VDD}
T {Coupling caps} 400 -620 0 0 0.3 0.3 {}
T {20 fF, so G2P and G2N follow about two thirds of the V1 swing} 400 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -520 0 0 {name=C1 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -550 0 0 {name=l25 lab=G2P}
C {lab_pin.sym} 400 -490 0 0 {name=l26 lab=V1}
C {sg13g2_pr/cap_cmim.sym} 500 -520 0 0 {name=C2 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -550 0 0 {name=l27 lab=G2N}
C {lab_pin.sym} 500 -490 0 0 {name=l28 lab=V1}
T {Dead-zone bias sampling} 400 -440 0 0 0.3 0.3 {}
T {Small switches keep leakage and injection off G2P and G2N} 400 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -320 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -320 0 0 {name=l29 lab=ENDB}
C {lab_pin.sym} 420 -350 0 0 {name=l30 lab=G2P}
C {lab_pin.sym} 420 -290 0 0 {name=l31 lab=VDZP}
C {lab_pin.sym} 420 -320 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -320 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -320 0 0 {name=l33 lab=END}
C {lab_pin.sym} 520 -350 0 0 {name=l34 lab=VDZP}
C {lab_pin.sym} 520 -290 0 0 {name=l35 lab=G2P}
C {lab_pin.sym} 520 -320 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -220 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -220 0 0 {name=l37 lab=ENDB}
C {lab_pin.sym} 420 -250 0 0 {name=l38 lab=G2N}
C {lab_pin.sym} 420 -190 0 0 {name=l39 lab=VDZN}
C {lab_pin.sym} 420 -220 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -220 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -220 0 0 {name=l41 lab=END}
C {lab_pin.sym} 520 -250 0 0 {name=l42 lab=VDZN}
C {lab_pin.sym} 520 -190 0 0 {name=l43 lab=G2N}
C {lab_pin.sym} 520 -220 0 0 {name=l44 lab=VDD}
T {Hold release delay} 400 -120 0 0 0.3 0.3 {}
T {Minimum inverters: END follows EN by about 0.2 ns at tt and falls with it} 400 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l45 lab=EN}
C {lab_pin.sym} 420 -30 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l47 lab=ENDB}
C {lab_pin.sym} 420 0 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l49 lab=EN}
C {lab_pin.sym} 420 70 0 0 {name=l50 lab=ENDB}
C {lab_pin.sym} 420 130 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l53 lab=ENDB}
C {lab_pin.sym} 520 -30 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 520 30 0 0 {name=l55 lab=END}
C {lab_pin.sym} 520 0 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=l57 lab=ENDB}
C {lab_pin.sym} 520 70 0 0 {name=l58 lab=END}
C {lab_pin.sym} 520 130 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 520 100 0 0 {name=l60 lab=VSS}
T {Second stage driving A} 700 -840 0 0 0.3 0.3 {}
T {G2P sets the NMOS current, which the diode M25 mirrors onto the output PMOS. 2u sets the slew current} 700 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -720 0 0 {name=M25 l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -720 0 0 {name=l61 lab=A}
C {lab_pin.sym} 720 -750 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 720 -690 0 0 {name=l63 lab=A}
C {lab_pin.sym} 720 -720 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -620 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -620 0 0 {name=l65 lab=G2P}
C {lab_pin.sym} 720 -650 0 0 {name=l66 lab=A}
C {lab_pin.sym} 720 -590 0 0 {name=l67 lab=F2}
C {lab_pin.sym} 720 -620 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -520 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -520 0 0 {name=l69 lab=EN}
C {lab_pin.sym} 720 -550 0 0 {name=l70 lab=F2}
C {lab_pin.sym} 720 -490 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 720 -520 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -720 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -720 0 0 {name=l73 lab=EN}
C {lab_pin.sym} 820 -750 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 820 -690 0 0 {name=l75 lab=A}
C {lab_pin.sym} 820 -720 0 0 {name=l76 lab=VDD}
T {Floor branch on VDZP, about half the bias current, keeps A near its bias level while G2P is low} 800 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -620 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -620 0 0 {name=l77 lab=VDZP}
C {lab_pin.sym} 820 -650 0 0 {name=l78 lab=A}
C {lab_pin.sym} 820 -590 0 0 {name=l79 lab=F2}
C {lab_pin.sym} 820 -620 0 0 {name=l80 lab=VSS}
T {Second stage driving B} 1000 -840 0 0 0.3 0.3 {}
T {G2N sets the PMOS current, which the diode M26 mirrors onto the output NMOS. 4u matches the NMOS side} 1000 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -720 0 0 {name=M16 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -720 0 0 {name=l81 lab=ENB}
C {lab_pin.sym} 1020 -750 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 1020 -690 0 0 {name=l83 lab=H3}
C {lab_pin.sym} 1020 -720 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -620 0 0 {name=M17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -620 0 0 {name=l85 lab=G2N}
C {lab_pin.sym} 1020 -650 0 0 {name=l86 lab=H3}
C {lab_pin.sym} 1020 -590 0 0 {name=l87 lab=B}
C {lab_pin.sym} 1020 -620 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -520 0 0 {name=M26 l=0.2u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -520 0 0 {name=l89 lab=B}
C {lab_pin.sym} 1020 -550 0 0 {name=l90 lab=B}
C {lab_pin.sym} 1020 -490 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1020 -520 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -520 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -520 0 0 {name=l93 lab=ENB}
C {lab_pin.sym} 1120 -550 0 0 {name=l94 lab=B}
C {lab_pin.sym} 1120 -490 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1120 -520 0 0 {name=l96 lab=VSS}
T {Floor branch on VDZN, about half the bias current, keeps B near its bias level while G2N is high} 1100 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -620 0 0 {name=M28 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -620 0 0 {name=l97 lab=VDZN}
C {lab_pin.sym} 1120 -650 0 0 {name=l98 lab=H3}
C {lab_pin.sym} 1120 -590 0 0 {name=l99 lab=B}
C {lab_pin.sym} 1120 -620 0 0 {name=l100 lab=VDD}
T {Output stage} 1300 -840 0 0 0.3 0.3 {}
T {Same size as the diodes, so each mirror is one to one. L = 0.2u for the loop gain near balance} 1300 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -720 0 0 {name=M21 l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -720 0 0 {name=l101 lab=A}
C {lab_pin.sym} 1320 -750 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 1320 -690 0 0 {name=l103 lab=OUT}
C {lab_pin.sym} 1320 -720 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -620 0 0 {name=M22 l=0.2u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -620 0 0 {name=l105 lab=B}
C {lab_pin.sym} 1320 -650 0 0 {name=l106 lab=OUT}
C {lab_pin.sym} 1320 -590 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1320 -620 0 0 {name=l108 lab=VSS}
T {Wire estimates} 1500 -840 0 0 0.3 0.3 {}
T {wire estimate} 1500 -800 0 0 0.25 0.25 {}
C {capa.sym} 1500 -720 0 0 {name=C3 m=1 value=2f}
C {lab_pin.sym} 1500 -750 0 0 {name=l109 lab=V1}
C {lab_pin.sym} 1500 -690 0 0 {name=l110 lab=VSS}
C {capa.sym} 1600 -720 0 0 {name=C4 m=1 value=1f}
C {lab_pin.sym} 1600 -750 0 0 {name=l111 lab=G2P}
C {lab_pin.sym} 1600 -690 0 0 {name=l112 lab=VSS}
C {capa.sym} 1700 -720 0 0 {name=C5 m=1 value=1f}
C {lab_pin.sym} 1700 -750 0 0 {name=l113 lab=G2N}
C {lab_pin.sym} 1700 -690 0 0 {name=l114 lab=VSS}
C {capa.sym} 1500 -620 0 0 {name=C6 m=1 value=2f}
C {lab_pin.sym} 1500 -650 0 0 {name=l115 lab=A}
C {lab_pin.sym} 1500 -590 0 0 {name=l116 lab=VSS}
C {capa.sym} 1600 -620 0 0 {name=C7 m=1 value=2f}
C {lab_pin.sym} 1600 -650 0 0 {name=l117 lab=B}
C {lab_pin.sym} 1600 -590 0 0 {name=l118 lab=VSS}
C {capa.sym} 1700 -620 0 0 {name=C8 m=1 value=5f}
C {lab_pin.sym} 1700 -650 0 0 {name=l119 lab=OUT}
C {lab_pin.sym} 1700 -590 0 0 {name=l120 lab=VSS}
C {capa.sym} 1800 -620 0 0 {name=C9 m=1 value=3f}
C {lab_pin.sym} 1800 -650 0 0 {name=l121 lab=IN}
C {lab_pin.sym} 1800 -590 0 0 {name=l122 lab=VSS}
