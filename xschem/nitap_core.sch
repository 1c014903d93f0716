v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {nitap_core    MDAC, ring amplifiers, CMFB and slew-done of stages 2 to 6} 0 -700 0 0 0.4 0.4 {}
T {One ring amplifier a side. A/B come from the P side and C/D from the N side, so the detector sees AB'CD' only
once both amplifiers sit in their dead zones.} 0 -650 0 0 0.2 0.2 {}
T {The CMFB senses on SNS, the next stage's acknowledge, which rises only after that stage's top plate and input
switches have opened, so the comparator's kick is never sampled. Its CM_DC node (VTOP) is the top-plate reset level.} 0 -600 0 0 0.2 0.2 {}
T {Wire loads (estimates until drawn): 3 fF on each top plate, 10 fF on each output (run to the next stage),
2 fF on each of A, B, C and D, 2 fF on VTOP.} 0 -570 0 0 0.2 0.2 {}
C {devices/ipin.sym} 0 -900 0 0 {name=p1 lab=IP}
C {devices/ipin.sym} 0 -880 0 0 {name=p2 lab=IN}
C {devices/opin.sym} 150 -900 0 0 {name=p3 lab=OP}
C {devices/opin.sym} 150 -880 0 0 {name=p4 lab=ON}
C {devices/ipin.sym} 0 -860 0 0 {name=p5 lab=VCM}
C {devices/ipin.sym} 0 -840 0 0 {name=p6 lab=VREFP}
C {devices/ipin.sym} 0 -820 0 0 {name=p7 lab=VREFN}
C {devices/ipin.sym} 0 -800 0 0 {name=p8 lab=VDZP}
C {devices/ipin.sym} 0 -780 0 0 {name=p9 lab=VDZN}
C {devices/ipin.sym} 0 -760 0 0 {name=p10 lab=DMODE}
C {devices/ipin.sym} 300 -900 0 0 {name=p11 lab=TT}
C {devices/ipin.sym} 300 -880 0 0 {name=p12 lab=TTB}
C {devices/ipin.sym} 300 -860 0 0 {name=p13 lab=TI}
C {devices/ipin.sym} 300 -840 0 0 {name=p14 lab=TIB}
C {devices/ipin.sym} 300 -820 0 0 {name=p15 lab=AMP}
C {devices/ipin.sym} 300 -800 0 0 {name=p16 lab=AMPB}
C {devices/ipin.sym} 450 -900 0 0 {name=p17 lab=SHI}
C {devices/ipin.sym} 450 -880 0 0 {name=p18 lab=SHIB}
C {devices/ipin.sym} 450 -860 0 0 {name=p19 lab=SMID}
C {devices/ipin.sym} 450 -840 0 0 {name=p20 lab=SMIDB}
C {devices/ipin.sym} 450 -820 0 0 {name=p21 lab=SLO}
C {devices/ipin.sym} 450 -800 0 0 {name=p22 lab=SLOB}
C {devices/ipin.sym} 450 -780 0 0 {name=p23 lab=COARSE}
C {devices/ipin.sym} 450 -760 0 0 {name=p30 lab=SNS}
C {devices/opin.sym} 600 -900 0 0 {name=p24 lab=SD}
C {devices/opin.sym} 600 -880 0 0 {name=p25 lab=REQ}
C {devices/opin.sym} 600 -860 0 0 {name=p26 lab=TO}
C {devices/opin.sym} 600 -840 0 0 {name=p27 lab=SDF}
C {devices/iopin.sym} 750 -900 0 0 {name=p28 lab=VDD}
C {devices/iopin.sym} 750 -880 0 0 {name=p29 lab=VSS}

C {nitap_mdac.sym} 0 0 0 0 {name=xmdac}
C {devices/lab_pin.sym} -140 -240 0 0 {name=lm1 lab=IP}
C {devices/lab_pin.sym} -140 -220 0 0 {name=lm2 lab=IN}
C {devices/lab_pin.sym} 140 -240 0 1 {name=lm3 lab=XP}
C {devices/lab_pin.sym} 140 -220 0 1 {name=lm4 lab=XN}
C {devices/lab_pin.sym} 140 -200 0 1 {name=lm5 lab=OP}
C {devices/lab_pin.sym} 140 -180 0 1 {name=lm6 lab=ON}
C {devices/lab_pin.sym} 140 -160 0 1 {name=lm7 lab=VTOP}
C {devices/lab_pin.sym} -140 -200 0 0 {name=lm8 lab=VCM}
C {devices/lab_pin.sym} -140 -180 0 0 {name=lm9 lab=VREFP}
C {devices/lab_pin.sym} -140 -160 0 0 {name=lm10 lab=VREFN}
C {devices/lab_pin.sym} -140 -140 0 0 {name=lm11 lab=TT}
C {devices/lab_pin.sym} -140 -120 0 0 {name=lm12 lab=TTB}
C {devices/lab_pin.sym} -140 -100 0 0 {name=lm13 lab=TI}
C {devices/lab_pin.sym} -140 -80 0 0 {name=lm14 lab=TIB}
C {devices/lab_pin.sym} -140 -60 0 0 {name=lm15 lab=AMP}
C {devices/lab_pin.sym} -140 -40 0 0 {name=lm16 lab=AMPB}
C {devices/lab_pin.sym} -140 -20 0 0 {name=lm17 lab=SHI}
C {devices/lab_pin.sym} -140 0 0 0 {name=lm18 lab=SHIB}
C {devices/lab_pin.sym} -140 20 0 0 {name=lm19 lab=SMID}
C {devices/lab_pin.sym} -140 40 0 0 {name=lm20 lab=SMIDB}
C {devices/lab_pin.sym} -140 60 0 0 {name=lm21 lab=SLO}
C {devices/lab_pin.sym} -140 80 0 0 {name=lm22 lab=SLOB}
C {devices/lab_pin.sym} -140 220 0 0 {name=lm23 lab=VDD}
C {devices/lab_pin.sym} -140 240 0 0 {name=lm24 lab=VSS}

C {nitap_ringamp.sym} 600 0 0 0 {name=xampp}
C {devices/lab_pin.sym} 460 -120 0 0 {name=lp1 lab=XP}
C {devices/lab_pin.sym} 740 -120 0 1 {name=lp2 lab=OP}
C {devices/lab_pin.sym} 740 -80 0 1 {name=lp3 lab=A}
C {devices/lab_pin.sym} 740 -60 0 1 {name=lp4 lab=B}
C {devices/lab_pin.sym} 460 -80 0 0 {name=lp5 lab=AMP}
C {devices/lab_pin.sym} 460 -60 0 0 {name=lp6 lab=AMPB}
C {devices/lab_pin.sym} 460 -20 0 0 {name=lp7 lab=VDZP}
C {devices/lab_pin.sym} 460 0 0 0 {name=lp8 lab=VDZN}
C {devices/lab_pin.sym} 460 40 0 0 {name=lp9 lab=VCM}
C {devices/lab_pin.sym} 460 100 0 0 {name=lp10 lab=VDD}
C {devices/lab_pin.sym} 460 120 0 0 {name=lp11 lab=VSS}

C {nitap_ringamp.sym} 600 400 0 0 {name=xampn}
C {devices/lab_pin.sym} 460 280 0 0 {name=ln1 lab=XN}
C {devices/lab_pin.sym} 740 280 0 1 {name=ln2 lab=ON}
C {devices/lab_pin.sym} 740 320 0 1 {name=ln3 lab=C}
C {devices/lab_pin.sym} 740 340 0 1 {name=ln4 lab=D}
C {devices/lab_pin.sym} 460 320 0 0 {name=ln5 lab=AMP}
C {devices/lab_pin.sym} 460 340 0 0 {name=ln6 lab=AMPB}
C {devices/lab_pin.sym} 460 380 0 0 {name=ln7 lab=VDZP}
C {devices/lab_pin.sym} 460 400 0 0 {name=ln8 lab=VDZN}
C {devices/lab_pin.sym} 460 440 0 0 {name=ln9 lab=VCM}
C {devices/lab_pin.sym} 460 500 0 0 {name=ln10 lab=VDD}
C {devices/lab_pin.sym} 460 520 0 0 {name=ln11 lab=VSS}

C {nitap_cmfb.sym} 1200 0 0 0 {name=xcmfb}
C {devices/lab_pin.sym} 1060 -120 0 0 {name=lc1 lab=OP}
C {devices/lab_pin.sym} 1060 -100 0 0 {name=lc2 lab=ON}
C {devices/lab_pin.sym} 1060 -80 0 0 {name=lc3 lab=VCM}
C {devices/lab_pin.sym} 1060 -60 0 0 {name=lc4 lab=VREFP}
C {devices/lab_pin.sym} 1060 -40 0 0 {name=lc5 lab=VREFN}
C {devices/lab_pin.sym} 1060 -20 0 0 {name=lc6 lab=TT}
C {devices/lab_pin.sym} 1060 0 0 0 {name=lc7 lab=TTB}
C {devices/lab_pin.sym} 1060 20 0 0 {name=lc8 lab=AMP}
C {devices/lab_pin.sym} 1060 40 0 0 {name=lc9 lab=SNS}
C {devices/lab_pin.sym} 1060 60 0 0 {name=lc10 lab=COARSE}
C {devices/lab_pin.sym} 1340 -120 0 1 {name=lc11 lab=VTOP}
C {devices/lab_pin.sym} 1060 100 0 0 {name=lc12 lab=VDD}
C {devices/lab_pin.sym} 1060 120 0 0 {name=lc13 lab=VSS}

C {nitap_slewdone.sym} 1200 400 0 0 {name=xdone}
C {devices/lab_pin.sym} 1060 280 0 0 {name=ls1 lab=A}
C {devices/lab_pin.sym} 1060 300 0 0 {name=ls2 lab=B}
C {devices/lab_pin.sym} 1060 320 0 0 {name=ls3 lab=C}
C {devices/lab_pin.sym} 1060 340 0 0 {name=ls4 lab=D}
C {devices/lab_pin.sym} 1060 380 0 0 {name=ls5 lab=AMP}
C {devices/lab_pin.sym} 1060 400 0 0 {name=ls6 lab=DMODE}
C {devices/lab_pin.sym} 1340 280 0 1 {name=ls7 lab=SD}
C {devices/lab_pin.sym} 1340 300 0 1 {name=ls8 lab=REQ}
C {devices/lab_pin.sym} 1340 320 0 1 {name=ls9 lab=TO}
C {devices/lab_pin.sym} 1340 340 0 1 {name=ls10 lab=SDF}
C {devices/lab_pin.sym} 1060 500 0 0 {name=ls11 lab=VDD}
C {devices/lab_pin.sym} 1060 520 0 0 {name=ls12 lab=VSS}

C {devices/capa.sym} 1700 0 0 0 {name=CW1 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=lw1p lab=XP}
C {devices/lab_pin.sym} 1700 30 0 0 {name=lw1m lab=VSS}
C {devices/capa.sym} 1800 0 0 0 {name=CW2 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=lw2p lab=XN}
C {devices/lab_pin.sym} 1800 30 0 0 {name=lw2m lab=VSS}
C {devices/capa.sym} 1900 0 0 0 {name=CW3 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=lw3p lab=OP}
C {devices/lab_pin.sym} 1900 30 0 0 {name=lw3m lab=VSS}
C {devices/capa.sym} 2000 0 0 0 {name=CW4 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=lw4p lab=ON}
C {devices/lab_pin.sym} 2000 30 0 0 {name=lw4m lab=VSS}
C {devices/capa.sym} 1700 200 0 0 {name=CW5 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1700 170 0 0 {name=lw5p lab=A}
C {devices/lab_pin.sym} 1700 230 0 0 {name=lw5m lab=VSS}
C {devices/capa.sym} 1800 200 0 0 {name=CW6 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1800 170 0 0 {name=lw6p lab=B}
C {devices/lab_pin.sym} 1800 230 0 0 {name=lw6m lab=VSS}
C {devices/capa.sym} 1900 200 0 0 {name=CW7 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1900 170 0 0 {name=lw7p lab=C}
C {devices/lab_pin.sym} 1900 230 0 0 {name=lw7m lab=VSS}
C {devices/capa.sym} 2000 200 0 0 {name=CW8 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2000 170 0 0 {name=lw8p lab=D}
C {devices/lab_pin.sym} 2000 230 0 0 {name=lw8m lab=VSS}
C {devices/capa.sym} 2100 200 0 0 {name=CW9 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2100 170 0 0 {name=lw9p lab=VTOP}
C {devices/lab_pin.sym} 2100 230 0 0 {name=lw9m lab=VSS}
