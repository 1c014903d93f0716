* ------------------------------------------------------------------------------
* nitap_flash.spice    2-bit backend flash and end-of-chain flag
* ------------------------------------------------------------------------------

.subckt nitap_flash IP IN CMPCK REQ6 ACKO REQ1 EOC FT0 FT1 FT2
+ T70 T60 T50 VCM VDD VSS

* ==============================================================================
* Stage 6 load
* ==============================================================================

* A dummy stage input: Cs and Cf of a stage cell a side, as stage 6 would see
* from a seventh stage in track, so that stage 6 slews, settles and holds its
* common mode like stages 2 to 5. Without it the flash kick moved stage 6's
* residue by about 80 mV and its common mode was 56 mV off at slew-done.
xcdp1 VCM IP cap_cmim w=6.27e-6 l=6.27e-6 m=1
xcdp2 VCM IP cap_cmim w=6.27e-6 l=6.27e-6 m=1
xcdn1 VCM IN cap_cmim w=6.27e-6 l=6.27e-6 m=1
xcdn2 VCM IN cap_cmim w=6.27e-6 l=6.27e-6 m=1

* ==============================================================================
* Thermometer comparators
* ==============================================================================

* nitap_fcmp, not the sub-ADC's nitap_sarm: no redundancy follows the flash,
* so the kick of the fastest latch onto the shared input must not move the
* slower ones (thresholds at -0.2, 0 and +0.2 V, one LSB of 0.2 V each).
* For the same reason nitap_adc clocks the flash with stage 6's request, on
* the settled residue: at slew-done stage 6 is still 8 to 16 mV from it, an
* error that no later stage takes up. The acknowledge waits for the request
* in any case, so this adds only the latch time to the chain.
xcmp0 IP IN T50 T70 CMPCK FT0 FT0B VAL0 VDD VSS nitap_fcmp
xcmp1 IP IN T60 T60 CMPCK FT1 FT1B VAL1 VDD VSS nitap_fcmp
xcmp2 IP IN T70 T50 CMPCK FT2 FT2B VAL2 VDD VSS nitap_fcmp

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
