* ------------------------------------------------------------------------------
* nitap_flash.spice    2-bit backend flash and end-of-chain flag
* ------------------------------------------------------------------------------

.subckt nitap_flash IP IN CMPCK REQ6 ACKO REQ1 EOC FT0 FT1 FT2
+ T70 T60 T50 VDD VSS

* ==============================================================================
* Thermometer comparators
* ==============================================================================

xcmp0 IP IN T50 T70 CMPCK FT0 FT0B VAL0 VDD VSS nitap_sarm
xcmp1 IP IN T60 T60 CMPCK FT1 FT1B VAL1 VDD VSS nitap_sarm
xcmp2 IP IN T70 T50 CMPCK FT2 FT2B VAL2 VDD VSS nitap_sarm

* ==============================================================================
* Acknowledge and end of chain
* ==============================================================================

* Stage 6 is acknowledged once all three latches have resolved and its own
* request has arrived, so it always completes t_d2 and loads its register.
* The acknowledge sets the end-of-chain flag. Stage 1's next request clears
* it, at least one stage time after the CLK edge on which it is read.
xack  ACKO VAL0 VAL1 VAL2 REQ6 VDD VSS sg13g2_and4_1
xeoc  EOC  REQ1 EOCB      VDD VSS sg13g2_nor2_1
xeocb EOCB ACKO EOC       VDD VSS sg13g2_nor2_1

.ends nitap_flash
