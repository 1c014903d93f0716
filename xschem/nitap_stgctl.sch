v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {nitap_stgctl    stage sequencing, handshake and output register} 0 -700 0 0 0.4 0.4 {}
T {SMP latch: set by the sample request REQI, reset once the next stage has taken the residue (ACKI while amplifying) or by RST.} 0 -650 0 0 0.2 0.2 {}
T {AMP latch: set when sampled (after the input switches opened), comparators ready and the next stage tracking. Reset as soon as SMP falls.} 0 -620 0 0 0.2 0.2 {}
T {TT and TI close only once AMP is low, so the track switches never short the DAC or the output (break before make).} 0 -590 0 0 0.2 0.2 {}
T {AS takes the delayed SMP, so TI has opened before the flip and DAC switches close.} 0 -560 0 0 0.2 0.2 {}
T {Switch drivers x4: each of TT, TI and AMP loads about 40 fF of switch gates in nitap_mdac1. DAC selects x2: about 15 fF.} 0 -530 0 0 0.2 0.2 {}
T {Wire loads: 5 fF estimates on the eight lines that run to the core, 2 fF on REQO which clocks four registers.} 0 -500 0 0 0.2 0.2 {}
C {devices/ipin.sym} 0 -900 0 0 {name=p1 lab=REQI}
C {devices/ipin.sym} 0 -880 0 0 {name=p2 lab=ACKI}
C {devices/ipin.sym} 0 -860 0 0 {name=p3 lab=READY}
C {devices/ipin.sym} 0 -840 0 0 {name=p4 lab=RST}
C {devices/ipin.sym} 0 -820 0 0 {name=p5 lab=DH}
C {devices/ipin.sym} 0 -800 0 0 {name=p6 lab=DHB}
C {devices/ipin.sym} 0 -780 0 0 {name=p7 lab=DL}
C {devices/ipin.sym} 0 -760 0 0 {name=p8 lab=DLB}
C {devices/ipin.sym} 150 -900 0 0 {name=p9 lab=TOI}
C {devices/ipin.sym} 150 -880 0 0 {name=p10 lab=SDI}
C {devices/ipin.sym} 150 -860 0 0 {name=p11 lab=REQO}
C {devices/opin.sym} 300 -900 0 0 {name=p12 lab=ACKO}
C {devices/opin.sym} 300 -880 0 0 {name=p13 lab=TT}
C {devices/opin.sym} 300 -860 0 0 {name=p14 lab=TTB}
C {devices/opin.sym} 300 -840 0 0 {name=p15 lab=TI}
C {devices/opin.sym} 300 -820 0 0 {name=p16 lab=TIB}
C {devices/opin.sym} 300 -800 0 0 {name=p17 lab=AMP}
C {devices/opin.sym} 300 -780 0 0 {name=p18 lab=AMPB}
C {devices/opin.sym} 450 -900 0 0 {name=p19 lab=SHI}
C {devices/opin.sym} 450 -880 0 0 {name=p20 lab=SHIB}
C {devices/opin.sym} 450 -860 0 0 {name=p21 lab=SMID}
C {devices/opin.sym} 450 -840 0 0 {name=p22 lab=SMIDB}
C {devices/opin.sym} 450 -820 0 0 {name=p23 lab=SLO}
C {devices/opin.sym} 450 -800 0 0 {name=p24 lab=SLOB}
C {devices/opin.sym} 450 -780 0 0 {name=p25 lab=IDLE}
C {devices/opin.sym} 600 -900 0 0 {name=p26 lab=QH}
C {devices/opin.sym} 600 -880 0 0 {name=p27 lab=QL}
C {devices/opin.sym} 600 -860 0 0 {name=p28 lab=QTO}
C {devices/opin.sym} 600 -840 0 0 {name=p29 lab=QSD}
C {devices/iopin.sym} 750 -900 0 0 {name=p30 lab=VDD}
C {devices/iopin.sym} 750 -880 0 0 {name=p31 lab=VSS}

C {sg13g2_stdcells/sg13g2_a21o_1.sym} 100 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l1a lab=ACKI}
C {devices/lab_pin.sym} 20 0 0 0 {name=l1b lab=AMPI}
C {devices/lab_pin.sym} 20 40 0 0 {name=l1c lab=RST}
C {devices/lab_pin.sym} 180 0 0 1 {name=l1y lab=RR}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 0 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 340 -20 0 0 {name=l2a lab=RR}
C {devices/lab_pin.sym} 340 20 0 0 {name=l2b lab=SMPN}
C {devices/lab_pin.sym} 460 0 0 1 {name=l2y lab=SMP}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 200 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 340 180 0 0 {name=l3a lab=REQI}
C {devices/lab_pin.sym} 340 220 0 0 {name=l3b lab=SMP}
C {devices/lab_pin.sym} 460 200 0 1 {name=l3y lab=SMPN}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 0 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 660 0 0 0 {name=l4a lab=SMP}
C {devices/lab_pin.sym} 740 0 0 1 {name=l4y lab=SMPX}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 700 200 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 660 200 0 0 {name=l5a lab=SMP}
C {devices/lab_pin.sym} 740 200 0 1 {name=l5y lab=SMPD1}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 700 400 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 660 400 0 0 {name=l6a lab=SMPD1}
C {devices/lab_pin.sym} 740 400 0 1 {name=l6y lab=SMPD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 600 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 660 600 0 0 {name=l7a lab=SMPD}
C {devices/lab_pin.sym} 740 600 0 1 {name=l7y lab=SMPDX}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 800 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 660 800 0 0 {name=l8a lab=READY}
C {devices/lab_pin.sym} 740 800 0 1 {name=l8y lab=READYB}

C {sg13g2_stdcells/sg13g2_nor3_1.sym} 1000 0 0 0 {name=x9 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 940 -40 0 0 {name=l9a lab=SMPDX}
C {devices/lab_pin.sym} 940 0 0 0 {name=l9b lab=READYB}
C {devices/lab_pin.sym} 940 40 0 0 {name=l9c lab=ACKI}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l9y lab=AS}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1000 200 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 940 180 0 0 {name=l10a lab=SMPX}
C {devices/lab_pin.sym} 940 220 0 0 {name=l10b lab=AMPN}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l10y lab=AMPI}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1000 400 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 940 380 0 0 {name=l11a lab=AS}
C {devices/lab_pin.sym} 940 420 0 0 {name=l11b lab=AMPI}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l11y lab=AMPN}

C {sg13g2_stdcells/sg13g2_buf_4.sym} 1300 0 0 0 {name=x12 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l12a lab=AMPI}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l12y lab=AMP}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1300 200 0 0 {name=x13 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l13a lab=AMPI}
C {devices/lab_pin.sym} 1340 200 0 1 {name=l13y lab=AMPB}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1300 400 0 0 {name=x14 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l14a lab=SMP}
C {devices/lab_pin.sym} 1340 400 0 1 {name=l14y lab=ACKO}

C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1600 0 0 0 {name=x15 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1540 -20 0 0 {name=l15a lab=SMP}
C {devices/lab_pin.sym} 1540 20 0 0 {name=l15b lab=AMPI}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l15y lab=IDLE}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1900 0 0 0 {name=x16 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l16a lab=IDLE}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l16y lab=TT}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1900 200 0 0 {name=x17 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1860 200 0 0 {name=l17a lab=IDLE}
C {devices/lab_pin.sym} 1940 200 0 1 {name=l17y lab=TTB}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1600 400 0 0 {name=x18 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1540 380 0 0 {name=l18a lab=SMPD}
C {devices/lab_pin.sym} 1540 420 0 0 {name=l18b lab=AMPI}
C {devices/lab_pin.sym} 1660 400 0 1 {name=l18y lab=TIN}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1900 400 0 0 {name=x19 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1860 400 0 0 {name=l19a lab=TIN}
C {devices/lab_pin.sym} 1940 400 0 1 {name=l19y lab=TI}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1900 600 0 0 {name=x20 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1860 600 0 0 {name=l20a lab=TIN}
C {devices/lab_pin.sym} 1940 600 0 1 {name=l20y lab=TIB}

C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2200 0 0 0 {name=x21 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2140 -20 0 0 {name=l21a lab=AMPI}
C {devices/lab_pin.sym} 2140 20 0 0 {name=l21b lab=DH}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l21y lab=SHIB}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2500 0 0 0 {name=x22 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2460 0 0 0 {name=l22a lab=SHIB}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l22y lab=SHI}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2200 200 0 0 {name=x23 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2140 180 0 0 {name=l23a lab=AMPI}
C {devices/lab_pin.sym} 2140 220 0 0 {name=l23b lab=DLB}
C {devices/lab_pin.sym} 2260 200 0 1 {name=l23y lab=SLOB}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2500 200 0 0 {name=x24 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2460 200 0 0 {name=l24a lab=SLOB}
C {devices/lab_pin.sym} 2540 200 0 1 {name=l24y lab=SLO}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 2200 400 0 0 {name=x25 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2140 360 0 0 {name=l25a lab=AMPI}
C {devices/lab_pin.sym} 2140 400 0 0 {name=l25b lab=DL}
C {devices/lab_pin.sym} 2140 440 0 0 {name=l25c lab=DHB}
C {devices/lab_pin.sym} 2260 400 0 1 {name=l25y lab=SMIDB}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2500 400 0 0 {name=x26 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2460 400 0 0 {name=l26a lab=SMIDB}
C {devices/lab_pin.sym} 2540 400 0 1 {name=l26y lab=SMID}

C {nitap_dff.sym} 2900 0 0 0 {name=x27}
C {devices/lab_pin.sym} 2840 -20 0 0 {name=l27a lab=DH}
C {devices/lab_pin.sym} 2840 20 0 0 {name=l27b lab=REQO}
C {devices/lab_pin.sym} 2960 0 0 1 {name=l27y lab=QH}
C {devices/lab_pin.sym} 2900 -60 0 0 {name=l27p lab=VDD}
C {devices/lab_pin.sym} 2900 60 0 0 {name=l27n lab=VSS}
C {nitap_dff.sym} 2900 200 0 0 {name=x28}
C {devices/lab_pin.sym} 2840 180 0 0 {name=l28a lab=DL}
C {devices/lab_pin.sym} 2840 220 0 0 {name=l28b lab=REQO}
C {devices/lab_pin.sym} 2960 200 0 1 {name=l28y lab=QL}
C {devices/lab_pin.sym} 2900 140 0 0 {name=l28p lab=VDD}
C {devices/lab_pin.sym} 2900 260 0 0 {name=l28n lab=VSS}
C {nitap_dff.sym} 2900 400 0 0 {name=x29}
C {devices/lab_pin.sym} 2840 380 0 0 {name=l29a lab=TOI}
C {devices/lab_pin.sym} 2840 420 0 0 {name=l29b lab=REQO}
C {devices/lab_pin.sym} 2960 400 0 1 {name=l29y lab=QTO}
C {devices/lab_pin.sym} 2900 340 0 0 {name=l29p lab=VDD}
C {devices/lab_pin.sym} 2900 460 0 0 {name=l29n lab=VSS}
C {nitap_dff.sym} 2900 600 0 0 {name=x30}
C {devices/lab_pin.sym} 2840 580 0 0 {name=l30a lab=SDI}
C {devices/lab_pin.sym} 2840 620 0 0 {name=l30b lab=REQO}
C {devices/lab_pin.sym} 2960 600 0 1 {name=l30y lab=QSD}
C {devices/lab_pin.sym} 2900 540 0 0 {name=l30p lab=VDD}
C {devices/lab_pin.sym} 2900 660 0 0 {name=l30n lab=VSS}

C {devices/capa.sym} 3300 0 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 3300 -30 0 0 {name=lc1p lab=TT}
C {devices/lab_pin.sym} 3300 30 0 0 {name=lc1m lab=VSS}
C {devices/capa.sym} 3400 0 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 3400 -30 0 0 {name=lc2p lab=TTB}
C {devices/lab_pin.sym} 3400 30 0 0 {name=lc2m lab=VSS}
C {devices/capa.sym} 3500 0 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 3500 -30 0 0 {name=lc3p lab=TI}
C {devices/lab_pin.sym} 3500 30 0 0 {name=lc3m lab=VSS}
C {devices/capa.sym} 3600 0 0 0 {name=CW4 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 3600 -30 0 0 {name=lc4p lab=TIB}
C {devices/lab_pin.sym} 3600 30 0 0 {name=lc4m lab=VSS}
C {devices/capa.sym} 3300 200 0 0 {name=CW5 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 3300 170 0 0 {name=lc5p lab=AMP}
C {devices/lab_pin.sym} 3300 230 0 0 {name=lc5m lab=VSS}
C {devices/capa.sym} 3400 200 0 0 {name=CW6 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 3400 170 0 0 {name=lc6p lab=AMPB}
C {devices/lab_pin.sym} 3400 230 0 0 {name=lc6m lab=VSS}
C {devices/capa.sym} 3500 200 0 0 {name=CW7 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 3500 170 0 0 {name=lc7p lab=ACKO}
C {devices/lab_pin.sym} 3500 230 0 0 {name=lc7m lab=VSS}
C {devices/capa.sym} 3600 200 0 0 {name=CW8 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 3600 170 0 0 {name=lc8p lab=IDLE}
C {devices/lab_pin.sym} 3600 230 0 0 {name=lc8m lab=VSS}
C {devices/capa.sym} 3700 200 0 0 {name=CW9 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 3700 170 0 0 {name=lc9p lab=REQO}
C {devices/lab_pin.sym} 3700 230 0 0 {name=lc9m lab=VSS}
