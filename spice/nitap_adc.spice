* ------------------------------------------------------------------------------
* nitap_adc.spice    converter macro: ladder, six stages and flash
* ------------------------------------------------------------------------------

.subckt nitap_adc VINP VINN VREFP VREFN VCM VDZP VDZN CLK DMODE AEN RST COARSE
+ QH1 QL1 QTO1 QSD1 QH2 QL2 QTO2 QSD2 QH3 QL3 QTO3 QSD3
+ QH4 QL4 QTO4 QSD4 QH5 QL5 QTO5 QSD5 QH6 QL6 QTO6 QSD6
+ FT0 FT1 FT2 EOC IDLE1 IDLE2 IDLE3 IDLE4 IDLE5 IDLE6 VDD VSS

* ==============================================================================
* References
* ==============================================================================

xladder VREFP VREFN AEN T75 T70 T65 T60 T55 T50 T45 VDD VSS nitap_ladder

* ==============================================================================
* Pipeline
* ==============================================================================

* Each stage hands on its residue (O), slew-done (S) and request (R), and
* takes the next stage's acknowledge (K).
xs1 VINP VINN O1P O1N CLK AEN RST K2 S1 R1 K1
+   T65 T55 VCM VREFP VREFN VDZP VDZN DMODE COARSE
+   QH1 QL1 QTO1 QSD1 IDLE1 VDD VSS nitap_stage1
xs2 O1P O1N O2P O2N R1 K2 K3 S1 S2 R2
+   T65 T55 VCM VREFP VREFN VDZP VDZN DMODE RST COARSE
+   QH2 QL2 QTO2 QSD2 IDLE2 VDD VSS nitap_stage
xs3 O2P O2N O3P O3N R2 K3 K4 S2 S3 R3
+   T65 T55 VCM VREFP VREFN VDZP VDZN DMODE RST COARSE
+   QH3 QL3 QTO3 QSD3 IDLE3 VDD VSS nitap_stage
xs4 O3P O3N O4P O4N R3 K4 K5 S3 S4 R4
+   T65 T55 VCM VREFP VREFN VDZP VDZN DMODE RST COARSE
+   QH4 QL4 QTO4 QSD4 IDLE4 VDD VSS nitap_stage
xs5 O4P O4N O5P O5N R4 K5 K6 S4 S5 R5
+   T65 T55 VCM VREFP VREFN VDZP VDZN DMODE RST COARSE
+   QH5 QL5 QTO5 QSD5 IDLE5 VDD VSS nitap_stage
xs6 O5P O5N O6P O6N R5 K6 K7 S5 S6 R6
+   T65 T55 VCM VREFP VREFN VDZP VDZN DMODE RST COARSE
+   QH6 QL6 QTO6 QSD6 IDLE6 VDD VSS nitap_stage

* ==============================================================================
* Backend
* ==============================================================================

* The flash decides on stage 6's settled residue, on its request R6.
xflash O6P O6N R6 R6 K7 R1 EOC FT0 FT1 FT2 T70 T60 T50 VCM VDD VSS nitap_flash

.ends nitap_adc
