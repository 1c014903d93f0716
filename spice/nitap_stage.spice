* ------------------------------------------------------------------------------
* nitap_stage.spice    pipeline stages 2 to 6
* ------------------------------------------------------------------------------

.subckt nitap_stage IP IN OP ON REQI ACKO ACKI CMPCK SD REQ
+ T65 T55 VCM VREFP VREFN VDZP VDZN DMODE RST COARSE
+ QH QL QTO QSD IDLE VDD VSS

* ==============================================================================
* Drawn core
* ==============================================================================

* The CMFB senses on ACKI, which the next stage raises only once its top
* plate and input switches have opened, so the kick is never sampled.
xcore IP IN OP ON VCM VREFP VREFN VDZP VDZN DMODE TT TTB TI TIB AMP AMPB
+     SHI SHIB SMID SMIDB SLO SLOB COARSE ACKI SD REQ TO SDF VDD VSS nitap_core

* ==============================================================================
* Sub-ADC
* ==============================================================================

* Early quantization: CMPCK is the previous stage's slew-done, so the
* decision is made while that stage still settles.
xcmph IP IN T65 T55 CMPCK DH DHB VALH VDD VSS nitap_sarm
xcmpl IP IN T55 T65 CMPCK DL DLB VALL VDD VSS nitap_sarm

* ==============================================================================
* Control
* ==============================================================================

* Amplification waits for both comparators' VALID, because after a timeout
* in the previous stage the request can come before they have resolved.
* The register takes SDF and TO apart, not SD, which is their OR.
xctl  REQI ACKI VALH VALL RST DH DHB DL DLB TO SDF REQ ACKO TT TTB TI TIB
+     AMP AMPB SHI SHIB SMID SMIDB SLO SLOB IDLE QH QL QTO QSD VDD VSS
+     nitap_stgctl

.ends nitap_stage
