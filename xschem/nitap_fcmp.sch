v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
nitap_fcmp    StrongARM comparator of the backend flash, low kickback
------------------------------------------------------------} -420 -360 0 0 0.3 0.3 {}
T {input pairs 2u x 0.2u: a quarter of the sub-ADC pair, so the kick of the first latch to resolve moves the shared input by a few mV, not 30 to 80 mV; about 18 mV sigma of offset against the 200 mV flash step} -60 470 0 0 0.2 0.2 {}
T {tail ng=2 at minimum length for a short first phase at ss_cold} 340 620 0 0 0.2 0.2 {}
T {cross pair: NMOS 2u x 0.3u to match, PMOS 2u at minimum length so the
common-mode dip of OUTL and OUTR stops above the inverter threshold} -60 -160 0 0 0.2 0.2 {}
T {precharge 0.5u x 0.3u: long channels to match, resets in under 1 ns} 160 -100 0 0 0.2 0.2 {}
T {The output latch hangs behind two inverters so that the load on OUTL and
OUTR does not depend on the last decision. A NAND latch on those nodes gave
33 mV of hysteresis.} 960 -480 0 0 0.2 0.2 {}
T {pull-downs 1.5u overpower the 0.8u keeper PMOS} 960 -100 0 0 0.2 0.2 {}
T {VALID NAND: long PMOS, so it trips only once an output is well down} 1760 -100 0 0 0.2 0.2 {}
T {wire estimate} -60 780 0 0 0.2 0.2 {}

C {ipin.sym} -400 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=REFP}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=REFN}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=CLK}
C {opin.sym} -300 -200 0 0 {name=p6 lab=Q}
C {opin.sym} -300 -160 0 0 {name=p7 lab=QB}
C {opin.sym} -300 -120 0 0 {name=p8 lab=VALID}
C {iopin.sym} -300 -80 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 -40 0 0 {name=p10 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M1 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 20 370 0 1 {name=l2 lab=DIFL}
C {lab_pin.sym} 20 430 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 400 0 1 {name=l4 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M2 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=l5 lab=REFN}
C {lab_pin.sym} 220 370 0 1 {name=l6 lab=DIFL}
C {lab_pin.sym} 220 430 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 220 400 0 1 {name=l8 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M3 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 420 370 0 1 {name=l10 lab=DIFR}
C {lab_pin.sym} 420 430 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 420 400 0 1 {name=l12 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M4 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l13 lab=REFP}
C {lab_pin.sym} 620 370 0 1 {name=l14 lab=DIFR}
C {lab_pin.sym} 620 430 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 620 400 0 1 {name=l16 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M5 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l17 lab=CLK}
C {lab_pin.sym} 320 570 0 1 {name=l18 lab=TAIL}
C {lab_pin.sym} 320 630 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=l20 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l21 lab=OUTR}
C {lab_pin.sym} 20 170 0 1 {name=l22 lab=OUTL}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=DIFL}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M7 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l25 lab=OUTL}
C {lab_pin.sym} 620 170 0 1 {name=l26 lab=OUTR}
C {lab_pin.sym} 620 230 0 1 {name=l27 lab=DIFR}
C {lab_pin.sym} 620 200 0 1 {name=l28 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l29 lab=OUTR}
C {lab_pin.sym} 20 -30 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l31 lab=OUTL}
C {lab_pin.sym} 20 0 0 1 {name=l32 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l33 lab=OUTL}
C {lab_pin.sym} 620 -30 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l35 lab=OUTR}
C {lab_pin.sym} 620 0 0 1 {name=l36 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M10 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l37 lab=CLK}
C {lab_pin.sym} 220 -30 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 220 30 0 1 {name=l39 lab=OUTL}
C {lab_pin.sym} 220 0 0 1 {name=l40 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M11 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l41 lab=CLK}
C {lab_pin.sym} 420 -30 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l43 lab=OUTR}
C {lab_pin.sym} 420 0 0 1 {name=l44 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M12 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l45 lab=CLK}
C {lab_pin.sym} 220 170 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 220 230 0 1 {name=l47 lab=DIFL}
C {lab_pin.sym} 220 200 0 1 {name=l48 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M13 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l49 lab=CLK}
C {lab_pin.sym} 420 170 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 420 230 0 1 {name=l51 lab=DIFR}
C {lab_pin.sym} 420 200 0 1 {name=l52 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=l111 lab=OUTL}
C {lab_pin.sym} 1020 -330 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 1020 -270 0 1 {name=l113 lab=SET}
C {lab_pin.sym} 1020 -300 0 1 {name=l114 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l115 lab=OUTL}
C {lab_pin.sym} 1220 -330 0 1 {name=l116 lab=SET}
C {lab_pin.sym} 1220 -270 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 1220 -300 0 1 {name=l118 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -300 0 0 {name=l119 lab=OUTR}
C {lab_pin.sym} 1420 -330 0 1 {name=l120 lab=VDD}
C {lab_pin.sym} 1420 -270 0 1 {name=l121 lab=RESET}
C {lab_pin.sym} 1420 -300 0 1 {name=l122 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -300 0 0 {name=l123 lab=OUTR}
C {lab_pin.sym} 1620 -330 0 1 {name=l124 lab=RESET}
C {lab_pin.sym} 1620 -270 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1620 -300 0 1 {name=l126 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M15 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l57 lab=QB}
C {lab_pin.sym} 1220 -30 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1220 30 0 1 {name=l59 lab=Q}
C {lab_pin.sym} 1220 0 0 1 {name=l60 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M16 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l61 lab=RESET}
C {lab_pin.sym} 1020 170 0 1 {name=l62 lab=Q}
C {lab_pin.sym} 1020 230 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l64 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l65 lab=QB}
C {lab_pin.sym} 1220 170 0 1 {name=l66 lab=Q}
C {lab_pin.sym} 1220 230 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l68 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M19 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l73 lab=Q}
C {lab_pin.sym} 1620 -30 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 1620 30 0 1 {name=l75 lab=QB}
C {lab_pin.sym} 1620 0 0 1 {name=l76 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M20 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l77 lab=SET}
C {lab_pin.sym} 1420 170 0 1 {name=l78 lab=QB}
C {lab_pin.sym} 1420 230 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1420 200 0 1 {name=l80 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l81 lab=Q}
C {lab_pin.sym} 1620 170 0 1 {name=l82 lab=QB}
C {lab_pin.sym} 1620 230 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=l84 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M22 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l85 lab=OUTL}
C {lab_pin.sym} 1820 -30 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 1820 30 0 1 {name=l87 lab=VALID}
C {lab_pin.sym} 1820 0 0 1 {name=l88 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M23 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l89 lab=OUTR}
C {lab_pin.sym} 2020 -30 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 2020 30 0 1 {name=l91 lab=VALID}
C {lab_pin.sym} 2020 0 0 1 {name=l92 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l93 lab=OUTL}
C {lab_pin.sym} 1820 170 0 1 {name=l94 lab=VALID}
C {lab_pin.sym} 1820 230 0 1 {name=l95 lab=VALIDSTACK}
C {lab_pin.sym} 1820 200 0 1 {name=l96 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 400 0 0 {name=l97 lab=OUTR}
C {lab_pin.sym} 1820 370 0 1 {name=l98 lab=VALIDSTACK}
C {lab_pin.sym} 1820 430 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1820 400 0 1 {name=l100 lab=VSS}

C {capa.sym} 0 750 0 0 {name=C1 m=1 value=1.5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 720 0 0 {name=l101 lab=OUTL}
C {lab_pin.sym} 0 780 0 0 {name=l102 lab=VSS}

C {capa.sym} 200 750 0 0 {name=C2 m=1 value=1.5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 200 720 0 0 {name=l103 lab=OUTR}
C {lab_pin.sym} 200 780 0 0 {name=l104 lab=VSS}

C {capa.sym} 400 750 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 720 0 0 {name=l105 lab=Q}
C {lab_pin.sym} 400 780 0 0 {name=l106 lab=VSS}

C {capa.sym} 600 750 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 720 0 0 {name=l107 lab=QB}
C {lab_pin.sym} 600 780 0 0 {name=l108 lab=VSS}

C {capa.sym} 800 750 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 800 720 0 0 {name=l109 lab=VALID}
C {lab_pin.sym} 800 780 0 0 {name=l110 lab=VSS}
