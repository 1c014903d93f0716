* ------------------------------------------------------------------------------
* nitap_stage1.spice    first pipeline stage with its sampling clock
* ------------------------------------------------------------------------------

.subckt nitap_stage1 VINP VINN OP ON CLK AEN RST ACKI SD REQ SAMPLED
+ T65 T55 VCM VREFP VREFN VDZP VDZN DMODE COARSE
+ QH QL QTO QSD IDLE VDD VSS

* ==============================================================================
* Sample request from the falling edge of CLK
* ==============================================================================

* CLK is gated by AEN at its first gate, so a clock that keeps running in
* power-down toggles nothing inside the macro but this one input.
xgate  CLKG  CLK   AEN   VDD VSS sg13g2_nand2_1
xinv   CLKGB CLKG        VDD VSS sg13g2_inv_1
xdly1  CLKD1 CLKG        VDD VSS sg13g2_buf_1
xdly2  CLKD2 CLKD1       VDD VSS sg13g2_buf_1
xdly3  CLKD  CLKD2       VDD VSS sg13g2_buf_1
xpulse REQI  CLKGB CLKD  VDD VSS sg13g2_nor2_1

* ==============================================================================
* Sampling network
* ==============================================================================

* The input switches stay open in power-down, which is also when their boost
* capacitors precharge, so the first track phase after enable is boosted.
xbtrk  TIBOOT TI AEN     VDD VSS sg13g2_and2_2
xbtrkb TIBOOTB TIBOOT    VDD VSS sg13g2_inv_2
xbootp VINP IP TIBOOT TIBOOTB VDD VSS nitap_bootsw
xbootn VINN IN TIBOOT TIBOOTB VDD VSS nitap_bootsw
xmdac  IP IN XP XN OP ON VTOP VCM VREFP VREFN TT TTB TI TIB AMP AMPB
+      SHI SHIB SMID SMIDB SLO SLOB VDD VSS nitap_mdac1

* ==============================================================================
* Residue amplifier
* ==============================================================================

xampp  XP OP A B AMP AMPB VDZP VDZN VCM VDD VSS nitap_ringamp
xampn  XN ON C D AMP AMPB VDZP VDZN VCM VDD VSS nitap_ringamp
* The CMFB senses on ACKI, which stage 2 raises only once its top plate
* and input switches have opened, so the kick is never sampled.
xcmfb  OP ON VCM VREFP VREFN TT TTB AMP ACKI COARSE VTOP VDD VSS nitap_cmfb
xdone  A B C D AMP DMODE SD REQ TO SDF VDD VSS nitap_slewdone

* ==============================================================================
* Sub-ADC
* ==============================================================================

* Stage 1 quantizes the live input when its own sample is taken. SAMPLED
* follows the top-plate and input switches by one gate, and the comparator
* clock follows SAMPLED.
xckbuf CMPCK SAMPLED     VDD VSS sg13g2_buf_2
xcmph  VINP VINN T65 T55 CMPCK DH DHB VALH VDD VSS nitap_sarm
xcmpl  VINP VINN T55 T65 CMPCK DL DLB VALL VDD VSS nitap_sarm

* ==============================================================================
* Control
* ==============================================================================

xctl   REQI ACKI VALH VALL RST DH DHB DL DLB TO SDF REQ SAMPLED TT TTB TI TIB
+      AMP AMPB SHI SHIB SMID SMIDB SLO SLOB IDLE QH QL QTO QSD VDD VSS
+      nitap_stgctl

.ends nitap_stage1
