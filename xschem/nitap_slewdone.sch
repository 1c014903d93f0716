v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
nitap_slewdone.sch    slew-done detector, timeout and delays
------------------------------------------------------------} 0 -1300 0 0 0.4 0.4 {}
T {Every delay is one nitap_sddly cell loaded by its own cap_cmim: an inverter whose pull-down
runs through a long NMOS with its gate at VDD. The rising edge is slow and tracks MOS speed.
The falling edge is fast, so every line is clear within a few hundred ps after AMP falls.} 0 -1200 0 0 0.3 0.3 {}
T {The timeout line starts from the fixed-delay tap, so timeout = fixed delay + second line.} 0 -1120 0 0 0.3 0.3 {}
T {Measured at tt / ss_cold / ff_hot with 30 fF on SD: fixed delay 1.66 / 2.54 / 1.30 ns,
timeout 3.35 / 5.00 / 2.75 ns, t_d2 2.06 / 3.02 / 1.71 ns.} 0 -1080 0 0 0.3 0.3 {}

C {ipin.sym} 0 -1000 0 0 {name=p1 lab=A}
C {ipin.sym} 0 -980 0 0 {name=p2 lab=B}
C {ipin.sym} 0 -960 0 0 {name=p3 lab=C}
C {ipin.sym} 0 -940 0 0 {name=p4 lab=D}
C {ipin.sym} 0 -920 0 0 {name=p5 lab=AMP}
C {ipin.sym} 0 -900 0 0 {name=p6 lab=DMODE}
C {opin.sym} 0 -880 0 0 {name=p7 lab=SD}
C {opin.sym} 0 -860 0 0 {name=p8 lab=REQ}
C {opin.sym} 0 -840 0 0 {name=p9 lab=TO}
C {opin.sym} 0 -820 0 0 {name=p10 lab=SDF}
C {iopin.sym} 0 -800 0 0 {name=p11 lab=VDD}
C {iopin.sym} 0 -780 0 0 {name=p12 lab=VSS}

T {Detector AB'CD'} 200 -1000 0 0 0.3 0.3 {}
T {B and D drive replicas of the output NMOS against a long PMOS load: B reads low while the output NMOS carries less than about 10 uA} 200 -980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -900 0 0 {name=M1 l=0.7u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -900 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 220 -930 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 220 -870 0 0 {name=l3 lab=BB}
C {lab_pin.sym} 220 -900 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -800 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -800 0 0 {name=l5 lab=B}
C {lab_pin.sym} 220 -830 0 0 {name=l6 lab=BB}
C {lab_pin.sym} 220 -770 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 -800 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -900 0 0 {name=M3 l=0.7u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -900 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 320 -930 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 320 -870 0 0 {name=l11 lab=DB}
C {lab_pin.sym} 320 -900 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -800 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -800 0 0 {name=l13 lab=D}
C {lab_pin.sym} 320 -830 0 0 {name=l14 lab=DB}
C {lab_pin.sym} 320 -770 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -800 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -900 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -900 0 0 {name=l17 lab=AH}
C {lab_pin.sym} 420 -930 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 420 -870 0 0 {name=l19 lab=DETB}
C {lab_pin.sym} 420 -900 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -900 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -900 0 0 {name=l21 lab=BB}
C {lab_pin.sym} 520 -930 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 520 -870 0 0 {name=l23 lab=DETB}
C {lab_pin.sym} 520 -900 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -900 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -900 0 0 {name=l25 lab=CH}
C {lab_pin.sym} 620 -930 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 620 -870 0 0 {name=l27 lab=DETB}
C {lab_pin.sym} 620 -900 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -900 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -900 0 0 {name=l29 lab=DB}
C {lab_pin.sym} 720 -930 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 720 -870 0 0 {name=l31 lab=DETB}
C {lab_pin.sym} 720 -900 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -800 0 0 {name=M9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -800 0 0 {name=l33 lab=AH}
C {lab_pin.sym} 420 -830 0 0 {name=l34 lab=DETB}
C {lab_pin.sym} 420 -770 0 0 {name=l35 lab=N1}
C {lab_pin.sym} 420 -800 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -800 0 0 {name=M10 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -800 0 0 {name=l37 lab=BB}
C {lab_pin.sym} 520 -830 0 0 {name=l38 lab=N1}
C {lab_pin.sym} 520 -770 0 0 {name=l39 lab=N2}
C {lab_pin.sym} 520 -800 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -800 0 0 {name=M11 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -800 0 0 {name=l41 lab=CH}
C {lab_pin.sym} 620 -830 0 0 {name=l42 lab=N2}
C {lab_pin.sym} 620 -770 0 0 {name=l43 lab=N3}
C {lab_pin.sym} 620 -800 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -800 0 0 {name=M12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -800 0 0 {name=l45 lab=DB}
C {lab_pin.sym} 720 -830 0 0 {name=l46 lab=N3}
C {lab_pin.sym} 720 -770 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 720 -800 0 0 {name=l48 lab=VSS}

T {Mode and enable inverters} 900 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -900 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -900 0 0 {name=l49 lab=DMODE}
C {lab_pin.sym} 920 -930 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 920 -870 0 0 {name=l51 lab=DMB}
C {lab_pin.sym} 920 -900 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -800 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -800 0 0 {name=l53 lab=DMODE}
C {lab_pin.sym} 920 -830 0 0 {name=l54 lab=DMB}
C {lab_pin.sym} 920 -770 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 920 -800 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -900 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -900 0 0 {name=l57 lab=AMP}
C {lab_pin.sym} 1020 -930 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1020 -870 0 0 {name=l59 lab=AMPB}
C {lab_pin.sym} 1020 -900 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -800 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -800 0 0 {name=l61 lab=AMP}
C {lab_pin.sym} 1020 -830 0 0 {name=l62 lab=AMPB}
C {lab_pin.sym} 1020 -770 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1020 -800 0 0 {name=l64 lab=VSS}

T {Arming delay t_d1} 200 -700 0 0 0.3 0.3 {}
T {3.9u: ARM about 1 ns after AMP at tt, so slew-done waits out the start-up
common-mode swing of small residues; large residues reach the dead zone later} 200 -680 0 0 0.2 0.2 {}
C {nitap_sddly.sym} 200 -500 0 0 {name=xd1}
C {lab_pin.sym} 140 -500 0 0 {name=l501 lab=AMP}
C {lab_pin.sym} 260 -520 0 0 {name=l502 lab=ARM}
C {lab_pin.sym} 260 -480 0 0 {name=l503 lab=X1}
C {lab_pin.sym} 200 -560 0 0 {name=l504 lab=VDD}
C {lab_pin.sym} 200 -440 0 0 {name=l505 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 -500 0 0 {name=C1 model=cap_cmim w=3.9e-6 l=3.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -530 0 0 {name=l77 lab=X1}
C {lab_pin.sym} 300 -470 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -600 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -600 0 0 {name=l87 lab=ARM}
C {lab_pin.sym} 520 -630 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} 520 -570 0 0 {name=l89 lab=ARMB}
C {lab_pin.sym} 520 -600 0 0 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -500 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -500 0 0 {name=l91 lab=ARM}
C {lab_pin.sym} 520 -530 0 0 {name=l92 lab=ARMB}
C {lab_pin.sym} 520 -470 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 520 -500 0 0 {name=l94 lab=VSS}

T {Armed detection} 700 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -600 0 0 {name=M24 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -600 0 0 {name=l95 lab=DETQB}
C {lab_pin.sym} 720 -630 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} 720 -570 0 0 {name=l97 lab=P1}
C {lab_pin.sym} 720 -600 0 0 {name=l98 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=M25 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -600 0 0 {name=l99 lab=ARMB}
C {lab_pin.sym} 820 -630 0 0 {name=l100 lab=P1}
C {lab_pin.sym} 820 -570 0 0 {name=l101 lab=P2}
C {lab_pin.sym} 820 -600 0 0 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -600 0 0 {name=M26 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -600 0 0 {name=l103 lab=DMB}
C {lab_pin.sym} 920 -630 0 0 {name=l104 lab=P2}
C {lab_pin.sym} 920 -570 0 0 {name=l105 lab=SETD}
C {lab_pin.sym} 920 -600 0 0 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -500 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -500 0 0 {name=l107 lab=DETQB}
C {lab_pin.sym} 720 -530 0 0 {name=l108 lab=SETD}
C {lab_pin.sym} 720 -470 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 720 -500 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -500 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -500 0 0 {name=l111 lab=ARMB}
C {lab_pin.sym} 820 -530 0 0 {name=l112 lab=SETD}
C {lab_pin.sym} 820 -470 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 820 -500 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -500 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -500 0 0 {name=l115 lab=DMB}
C {lab_pin.sym} 920 -530 0 0 {name=l116 lab=SETD}
C {lab_pin.sym} 920 -470 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 920 -500 0 0 {name=l118 lab=VSS}

T {Fixed delay} 1100 -700 0 0 0.3 0.3 {}
C {nitap_sddly.sym} 1100 -500 0 0 {name=xd2}
C {lab_pin.sym} 1040 -500 0 0 {name=l506 lab=AMP}
C {lab_pin.sym} 1160 -520 0 0 {name=l507 lab=FIXD}
C {lab_pin.sym} 1160 -480 0 0 {name=l508 lab=X2}
C {lab_pin.sym} 1100 -560 0 0 {name=l509 lab=VDD}
C {lab_pin.sym} 1100 -440 0 0 {name=l510 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 -500 0 0 {name=C2 model=cap_cmim w=4.3e-6 l=4.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -530 0 0 {name=l131 lab=X2}
C {lab_pin.sym} 1200 -470 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -600 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -600 0 0 {name=l141 lab=FIXD}
C {lab_pin.sym} 1420 -630 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 1420 -570 0 0 {name=l143 lab=FIXDB}
C {lab_pin.sym} 1420 -600 0 0 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -500 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -500 0 0 {name=l145 lab=FIXD}
C {lab_pin.sym} 1420 -530 0 0 {name=l146 lab=FIXDB}
C {lab_pin.sym} 1420 -470 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 1420 -500 0 0 {name=l148 lab=VSS}

T {Fixed set when DMODE is low} 1600 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -600 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -600 0 0 {name=l149 lab=FIXDB}
C {lab_pin.sym} 1620 -630 0 0 {name=l150 lab=VDD}
C {lab_pin.sym} 1620 -570 0 0 {name=l151 lab=P3}
C {lab_pin.sym} 1620 -600 0 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -600 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -600 0 0 {name=l153 lab=DMODE}
C {lab_pin.sym} 1720 -630 0 0 {name=l154 lab=P3}
C {lab_pin.sym} 1720 -570 0 0 {name=l155 lab=FIX}
C {lab_pin.sym} 1720 -600 0 0 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -500 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -500 0 0 {name=l157 lab=FIXDB}
C {lab_pin.sym} 1620 -530 0 0 {name=l158 lab=FIX}
C {lab_pin.sym} 1620 -470 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1620 -500 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -500 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -500 0 0 {name=l161 lab=DMODE}
C {lab_pin.sym} 1720 -530 0 0 {name=l162 lab=FIX}
C {lab_pin.sym} 1720 -470 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 1720 -500 0 0 {name=l164 lab=VSS}

T {Slew-done latch, cleared while AMP is low} 200 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M41 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l165 lab=SETD}
C {lab_pin.sym} 220 -230 0 0 {name=l166 lab=VDD}
C {lab_pin.sym} 220 -170 0 0 {name=l167 lab=P4}
C {lab_pin.sym} 220 -200 0 0 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M42 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l169 lab=FIX}
C {lab_pin.sym} 320 -230 0 0 {name=l170 lab=P4}
C {lab_pin.sym} 320 -170 0 0 {name=l171 lab=P5}
C {lab_pin.sym} 320 -200 0 0 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M43 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l173 lab=SDN}
C {lab_pin.sym} 420 -230 0 0 {name=l174 lab=P5}
C {lab_pin.sym} 420 -170 0 0 {name=l175 lab=SDNB}
C {lab_pin.sym} 420 -200 0 0 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l177 lab=SETD}
C {lab_pin.sym} 220 -130 0 0 {name=l178 lab=SDNB}
C {lab_pin.sym} 220 -70 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 220 -100 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l181 lab=FIX}
C {lab_pin.sym} 320 -130 0 0 {name=l182 lab=SDNB}
C {lab_pin.sym} 320 -70 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 320 -100 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l185 lab=SDN}
C {lab_pin.sym} 420 -130 0 0 {name=l186 lab=SDNB}
C {lab_pin.sym} 420 -70 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 420 -100 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=M47 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -200 0 0 {name=l189 lab=AMPB}
C {lab_pin.sym} 520 -230 0 0 {name=l190 lab=VDD}
C {lab_pin.sym} 520 -170 0 0 {name=l191 lab=P6}
C {lab_pin.sym} 520 -200 0 0 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M48 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l193 lab=SDNB}
C {lab_pin.sym} 620 -230 0 0 {name=l194 lab=P6}
C {lab_pin.sym} 620 -170 0 0 {name=l195 lab=SDN}
C {lab_pin.sym} 620 -200 0 0 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=M49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -100 0 0 {name=l197 lab=AMPB}
C {lab_pin.sym} 520 -130 0 0 {name=l198 lab=SDN}
C {lab_pin.sym} 520 -70 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 520 -100 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l201 lab=SDNB}
C {lab_pin.sym} 620 -130 0 0 {name=l202 lab=SDN}
C {lab_pin.sym} 620 -70 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 620 -100 0 0 {name=l204 lab=VSS}

T {Timeout delay, from the fixed tap} 800 -300 0 0 0.3 0.3 {}
C {nitap_sddly.sym} 800 -100 0 0 {name=xd3}
C {lab_pin.sym} 740 -100 0 0 {name=l511 lab=FIXD}
C {lab_pin.sym} 860 -120 0 0 {name=l512 lab=TOD}
C {lab_pin.sym} 860 -80 0 0 {name=l513 lab=X3}
C {lab_pin.sym} 800 -160 0 0 {name=l514 lab=VDD}
C {lab_pin.sym} 800 -40 0 0 {name=l515 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 -100 0 0 {name=C3 model=cap_cmim w=5.4e-6 l=5.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -130 0 0 {name=l217 lab=X3}
C {lab_pin.sym} 900 -70 0 0 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=M56 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -200 0 0 {name=l227 lab=TOD}
C {lab_pin.sym} 1120 -230 0 0 {name=l228 lab=VDD}
C {lab_pin.sym} 1120 -170 0 0 {name=l229 lab=TODB}
C {lab_pin.sym} 1120 -200 0 0 {name=l230 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=M57 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -100 0 0 {name=l231 lab=TOD}
C {lab_pin.sym} 1120 -130 0 0 {name=l232 lab=TODB}
C {lab_pin.sym} 1120 -70 0 0 {name=l233 lab=VSS}
C {lab_pin.sym} 1120 -100 0 0 {name=l234 lab=VSS}

T {Timeout latch, set only while SDN is low} 1300 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=M58 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -200 0 0 {name=l235 lab=TODB}
C {lab_pin.sym} 1320 -230 0 0 {name=l236 lab=VDD}
C {lab_pin.sym} 1320 -170 0 0 {name=l237 lab=P7}
C {lab_pin.sym} 1320 -200 0 0 {name=l238 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=M59 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -200 0 0 {name=l239 lab=SDN}
C {lab_pin.sym} 1420 -230 0 0 {name=l240 lab=P7}
C {lab_pin.sym} 1420 -170 0 0 {name=l241 lab=TOSET}
C {lab_pin.sym} 1420 -200 0 0 {name=l242 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -100 0 0 {name=M60 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -100 0 0 {name=l243 lab=TODB}
C {lab_pin.sym} 1320 -130 0 0 {name=l244 lab=TOSET}
C {lab_pin.sym} 1320 -70 0 0 {name=l245 lab=VSS}
C {lab_pin.sym} 1320 -100 0 0 {name=l246 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=M61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -100 0 0 {name=l247 lab=SDN}
C {lab_pin.sym} 1420 -130 0 0 {name=l248 lab=TOSET}
C {lab_pin.sym} 1420 -70 0 0 {name=l249 lab=VSS}
C {lab_pin.sym} 1420 -100 0 0 {name=l250 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=M62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -200 0 0 {name=l251 lab=TOSET}
C {lab_pin.sym} 1520 -230 0 0 {name=l252 lab=VDD}
C {lab_pin.sym} 1520 -170 0 0 {name=l253 lab=P8}
C {lab_pin.sym} 1520 -200 0 0 {name=l254 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=M63 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -200 0 0 {name=l255 lab=TO}
C {lab_pin.sym} 1620 -230 0 0 {name=l256 lab=P8}
C {lab_pin.sym} 1620 -170 0 0 {name=l257 lab=TOB}
C {lab_pin.sym} 1620 -200 0 0 {name=l258 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=M64 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -100 0 0 {name=l259 lab=TOSET}
C {lab_pin.sym} 1520 -130 0 0 {name=l260 lab=TOB}
C {lab_pin.sym} 1520 -70 0 0 {name=l261 lab=VSS}
C {lab_pin.sym} 1520 -100 0 0 {name=l262 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=M65 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -100 0 0 {name=l263 lab=TO}
C {lab_pin.sym} 1620 -130 0 0 {name=l264 lab=TOB}
C {lab_pin.sym} 1620 -70 0 0 {name=l265 lab=VSS}
C {lab_pin.sym} 1620 -100 0 0 {name=l266 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -200 0 0 {name=M66 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -200 0 0 {name=l267 lab=AMPB}
C {lab_pin.sym} 1720 -230 0 0 {name=l268 lab=VDD}
C {lab_pin.sym} 1720 -170 0 0 {name=l269 lab=P9}
C {lab_pin.sym} 1720 -200 0 0 {name=l270 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=M67 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -200 0 0 {name=l271 lab=TOB}
C {lab_pin.sym} 1820 -230 0 0 {name=l272 lab=P9}
C {lab_pin.sym} 1820 -170 0 0 {name=l273 lab=TO}
C {lab_pin.sym} 1820 -200 0 0 {name=l274 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -100 0 0 {name=M68 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -100 0 0 {name=l275 lab=AMPB}
C {lab_pin.sym} 1720 -130 0 0 {name=l276 lab=TO}
C {lab_pin.sym} 1720 -70 0 0 {name=l277 lab=VSS}
C {lab_pin.sym} 1720 -100 0 0 {name=l278 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=M69 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -100 0 0 {name=l279 lab=TOB}
C {lab_pin.sym} 1820 -130 0 0 {name=l280 lab=TO}
C {lab_pin.sym} 1820 -70 0 0 {name=l281 lab=VSS}
C {lab_pin.sym} 1820 -100 0 0 {name=l282 lab=VSS}

T {SD output, drives about 30 fF of comparator clocks} 200 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M70 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l283 lab=SDN}
C {lab_pin.sym} 220 170 0 0 {name=l284 lab=VDD}
C {lab_pin.sym} 220 230 0 0 {name=l285 lab=P10}
C {lab_pin.sym} 220 200 0 0 {name=l286 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M71 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l287 lab=TO}
C {lab_pin.sym} 320 170 0 0 {name=l288 lab=P10}
C {lab_pin.sym} 320 230 0 0 {name=l289 lab=SDB}
C {lab_pin.sym} 320 200 0 0 {name=l290 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M72 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l291 lab=SDN}
C {lab_pin.sym} 220 270 0 0 {name=l292 lab=SDB}
C {lab_pin.sym} 220 330 0 0 {name=l293 lab=VSS}
C {lab_pin.sym} 220 300 0 0 {name=l294 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M73 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l295 lab=TO}
C {lab_pin.sym} 320 270 0 0 {name=l296 lab=SDB}
C {lab_pin.sym} 320 330 0 0 {name=l297 lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l298 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M74 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l299 lab=SDB}
C {lab_pin.sym} 420 170 0 0 {name=l300 lab=VDD}
C {lab_pin.sym} 420 230 0 0 {name=l301 lab=SD}
C {lab_pin.sym} 420 200 0 0 {name=l302 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M75 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l303 lab=SDB}
C {lab_pin.sym} 420 270 0 0 {name=l304 lab=SD}
C {lab_pin.sym} 420 330 0 0 {name=l305 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l306 lab=VSS}

T {Fine-settling delay t_d2} 600 100 0 0 0.3 0.3 {}
C {nitap_sddly.sym} 600 300 0 0 {name=xd4}
C {lab_pin.sym} 540 300 0 0 {name=l516 lab=SDN}
C {lab_pin.sym} 660 280 0 0 {name=l517 lab=SDD}
C {lab_pin.sym} 660 320 0 0 {name=l518 lab=X4}
C {lab_pin.sym} 600 240 0 0 {name=l519 lab=VDD}
C {lab_pin.sym} 600 360 0 0 {name=l520 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 300 0 0 {name=C4 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 270 0 0 {name=l319 lab=X4}
C {lab_pin.sym} 700 330 0 0 {name=l320 lab=VSS}

T {REQ output, at once on timeout} 1000 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=M81 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l329 lab=TO}
C {lab_pin.sym} 1020 170 0 0 {name=l330 lab=VDD}
C {lab_pin.sym} 1020 230 0 0 {name=l331 lab=P11}
C {lab_pin.sym} 1020 200 0 0 {name=l332 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=M82 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 200 0 0 {name=l333 lab=SDD}
C {lab_pin.sym} 1120 170 0 0 {name=l334 lab=P11}
C {lab_pin.sym} 1120 230 0 0 {name=l335 lab=REQB}
C {lab_pin.sym} 1120 200 0 0 {name=l336 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M83 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 300 0 0 {name=l337 lab=TO}
C {lab_pin.sym} 1020 270 0 0 {name=l338 lab=REQB}
C {lab_pin.sym} 1020 330 0 0 {name=l339 lab=VSS}
C {lab_pin.sym} 1020 300 0 0 {name=l340 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=M84 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 300 0 0 {name=l341 lab=SDD}
C {lab_pin.sym} 1120 270 0 0 {name=l342 lab=REQB}
C {lab_pin.sym} 1120 330 0 0 {name=l343 lab=VSS}
C {lab_pin.sym} 1120 300 0 0 {name=l344 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M85 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l345 lab=REQB}
C {lab_pin.sym} 1220 170 0 0 {name=l346 lab=VDD}
C {lab_pin.sym} 1220 230 0 0 {name=l347 lab=REQ}
C {lab_pin.sym} 1220 200 0 0 {name=l348 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M86 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l349 lab=REQB}
C {lab_pin.sym} 1220 270 0 0 {name=l350 lab=REQ}
C {lab_pin.sym} 1220 330 0 0 {name=l351 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l352 lab=VSS}

T {SDF output, done without timeout} 1400 100 0 0 0.3 0.3 {}
T {SDF follows SDN, so a stage ended by the fixed delay reads as done when DMODE is low.} 1400 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M87 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l353 lab=SDN}
C {lab_pin.sym} 1420 170 0 0 {name=l354 lab=VDD}
C {lab_pin.sym} 1420 230 0 0 {name=l355 lab=SDFB}
C {lab_pin.sym} 1420 200 0 0 {name=l356 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=M89 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 300 0 0 {name=l361 lab=SDN}
C {lab_pin.sym} 1420 270 0 0 {name=l362 lab=SDFB}
C {lab_pin.sym} 1420 330 0 0 {name=l363 lab=VSS}
C {lab_pin.sym} 1420 300 0 0 {name=l364 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=M91 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l369 lab=SDFB}
C {lab_pin.sym} 1620 170 0 0 {name=l370 lab=VDD}
C {lab_pin.sym} 1620 230 0 0 {name=l371 lab=SDF}
C {lab_pin.sym} 1620 200 0 0 {name=l372 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M92 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l373 lab=SDFB}
C {lab_pin.sym} 1620 270 0 0 {name=l374 lab=SDF}
C {lab_pin.sym} 1620 330 0 0 {name=l375 lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l376 lab=VSS}

T {Wire estimates} 1800 100 0 0 0.3 0.3 {}
T {wire estimate} 1800 130 0 0 0.25 0.25 {}
C {capa.sym} 1800 250 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 1800 220 0 0 {name=l377 lab=SD}
C {lab_pin.sym} 1800 280 0 0 {name=l378 lab=VSS}
C {capa.sym} 1900 250 0 0 {name=C6 m=1 value=5f}
C {lab_pin.sym} 1900 220 0 0 {name=l379 lab=REQ}
C {lab_pin.sym} 1900 280 0 0 {name=l380 lab=VSS}
C {capa.sym} 2000 250 0 0 {name=C7 m=1 value=2f}
C {lab_pin.sym} 2000 220 0 0 {name=l381 lab=SDN}
C {lab_pin.sym} 2000 280 0 0 {name=l382 lab=VSS}
C {capa.sym} 2100 250 0 0 {name=C8 m=1 value=2f}
C {lab_pin.sym} 2100 220 0 0 {name=l383 lab=DETB}
C {lab_pin.sym} 2100 280 0 0 {name=l384 lab=VSS}

T {A and C inputs} 200 600 0 0 0.3 0.3 {}
T {A replica of the output PMOS against a long NMOS load: A reads high while the output PMOS carries less than about 10 uA} 200 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=M93 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 700 0 0 {name=l385 lab=A}
C {lab_pin.sym} 220 670 0 0 {name=l386 lab=VDD}
C {lab_pin.sym} 220 730 0 0 {name=l387 lab=AL}
C {lab_pin.sym} 220 700 0 0 {name=l388 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M94 l=2u w=0.22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 800 0 0 {name=l389 lab=VDD}
C {lab_pin.sym} 220 770 0 0 {name=l390 lab=AL}
C {lab_pin.sym} 220 830 0 0 {name=l391 lab=VSS}
C {lab_pin.sym} 220 800 0 0 {name=l392 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=M95 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 700 0 0 {name=l393 lab=AL}
C {lab_pin.sym} 320 670 0 0 {name=l394 lab=VDD}
C {lab_pin.sym} 320 730 0 0 {name=l395 lab=AH}
C {lab_pin.sym} 320 700 0 0 {name=l396 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M96 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 800 0 0 {name=l397 lab=AL}
C {lab_pin.sym} 320 770 0 0 {name=l398 lab=AH}
C {lab_pin.sym} 320 830 0 0 {name=l399 lab=VSS}
C {lab_pin.sym} 320 800 0 0 {name=l400 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=M97 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 700 0 0 {name=l401 lab=C}
C {lab_pin.sym} 420 670 0 0 {name=l402 lab=VDD}
C {lab_pin.sym} 420 730 0 0 {name=l403 lab=CL}
C {lab_pin.sym} 420 700 0 0 {name=l404 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M98 l=2u w=0.22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 800 0 0 {name=l405 lab=VDD}
C {lab_pin.sym} 420 770 0 0 {name=l406 lab=CL}
C {lab_pin.sym} 420 830 0 0 {name=l407 lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l408 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 700 0 0 {name=M99 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 700 0 0 {name=l409 lab=CL}
C {lab_pin.sym} 520 670 0 0 {name=l410 lab=VDD}
C {lab_pin.sym} 520 730 0 0 {name=l411 lab=CH}
C {lab_pin.sym} 520 700 0 0 {name=l412 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=M100 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 800 0 0 {name=l413 lab=CL}
C {lab_pin.sym} 520 770 0 0 {name=l414 lab=CH}
C {lab_pin.sym} 520 830 0 0 {name=l415 lab=VSS}
C {lab_pin.sym} 520 800 0 0 {name=l416 lab=VSS}
T {Detector qualification} 800 600 0 0 0.3 0.3 {}
T {The decode must hold, once armed, for a delay that tracks MOS speed before SETD can rise.} 800 620 0 0 0.2 0.2 {}
T {XQ charges through a long PMOS and is cleared at once when the decode drops or AMP falls.} 800 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=M101 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 700 0 0 {name=l417 lab=DETB}
C {lab_pin.sym} 820 670 0 0 {name=l418 lab=VDD}
C {lab_pin.sym} 820 730 0 0 {name=l419 lab=Q1}
C {lab_pin.sym} 820 700 0 0 {name=l420 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=M102 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 800 0 0 {name=l421 lab=ARMB}
C {lab_pin.sym} 820 770 0 0 {name=l422 lab=Q1}
C {lab_pin.sym} 820 830 0 0 {name=l423 lab=Q2}
C {lab_pin.sym} 820 800 0 0 {name=l424 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=M103 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l425 lab=VSS}
C {lab_pin.sym} 820 870 0 0 {name=l426 lab=Q2}
C {lab_pin.sym} 820 930 0 0 {name=l427 lab=XQ}
C {lab_pin.sym} 820 900 0 0 {name=l428 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=M104 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 800 0 0 {name=l429 lab=DETB}
C {lab_pin.sym} 920 770 0 0 {name=l430 lab=XQ}
C {lab_pin.sym} 920 830 0 0 {name=l431 lab=VSS}
C {lab_pin.sym} 920 800 0 0 {name=l432 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=M105 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 800 0 0 {name=l433 lab=ARMB}
C {lab_pin.sym} 1020 770 0 0 {name=l434 lab=XQ}
C {lab_pin.sym} 1020 830 0 0 {name=l435 lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=l436 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 800 0 0 {name=C9 model=cap_cmim w=1.9e-6 l=1.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 770 0 0 {name=l437 lab=XQ}
C {lab_pin.sym} 1100 830 0 0 {name=l438 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 700 0 0 {name=M106 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 700 0 0 {name=l439 lab=XQ}
C {lab_pin.sym} 1220 670 0 0 {name=l440 lab=VDD}
C {lab_pin.sym} 1220 730 0 0 {name=l441 lab=DETQB}
C {lab_pin.sym} 1220 700 0 0 {name=l442 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M107 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 800 0 0 {name=l443 lab=XQ}
C {lab_pin.sym} 1220 770 0 0 {name=l444 lab=DETQB}
C {lab_pin.sym} 1220 830 0 0 {name=l445 lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l446 lab=VSS}
