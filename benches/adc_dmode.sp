NITAP adc_dmode: codes after the wake with DMODE held low
* ------------------------------------------------------------------------------
* adc_dmode.sp    whole converter in fixed-delay mode
* ------------------------------------------------------------------------------

.include $ROOT/spice/nitap_stage1.spice
.include $ROOT/spice/nitap_stage.spice
.include $ROOT/spice/nitap_flash.spice
.include $ROOT/spice/nitap_adc.spice
.include $ROOT/benches/adc_common.inc

* ==============================================================================
* Stimulus
* ==============================================================================

* The sine of adc_fs4, so every stage sees large and small residues. The
* figures are counts of control events, so the noise estimate is left out.
.param ampdiff   = 0.3565
.param noise_rms = 0
vinp inp_s 0 dc 0.6 sin(0.6 {ampdiff/2} 4.6875e6 0 0 0)
vinn inn_s 0 dc 0.6 sin(0.6 {-ampdiff/2} 4.6875e6 0 0 0)
ven en 0 pwl(0 0 80n 0 80.1n {vddd})

* Fast-warm-up build of the control RTL, CM_DC started near convergence:
* RST falls at the 310 ns edge and the capture edges at 510 and 560 ns are
* the first two after the warm-up.
.model nitap_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl_fast.vvp"] delay=5p
.ic v(xadc.xs1.VTOP)={cmdc0} v(xadc.xs2.xcore.VTOP)={cmdc0} v(xadc.xs3.xcore.VTOP)={cmdc0}
+   v(xadc.xs4.xcore.VTOP)={cmdc0} v(xadc.xs5.xcore.VTOP)={cmdc0} v(xadc.xs6.xcore.VTOP)={cmdc0}
+   v(xadc.xs1.xcmfb.xc3.1)={cmdc0} v(xadc.xs2.xcore.xcmfb.xc3.1)={cmdc0} v(xadc.xs3.xcore.xcmfb.xc3.1)={cmdc0}
+   v(xadc.xs4.xcore.xcmfb.xc3.1)={cmdc0} v(xadc.xs5.xcore.xcmfb.xc3.1)={cmdc0} v(xadc.xs6.xcore.xcmfb.xc3.1)={cmdc0}

.save v(dvalid) v(late) v(vdd) v(clk) v(xadc.K7)
+     v(xadc.O1P) v(xadc.O1N) v(xadc.S1) v(xadc.R1) v(xadc.xs1.TO)
+     v(xadc.O2P) v(xadc.O2N) v(xadc.S2) v(xadc.R2) v(xadc.xs2.TO)
+     v(xadc.O3P) v(xadc.O3N) v(xadc.S3) v(xadc.R3) v(xadc.xs3.TO)
+     v(xadc.O4P) v(xadc.O4N) v(xadc.S4) v(xadc.R4) v(xadc.xs4.TO)
+     v(xadc.O5P) v(xadc.O5N) v(xadc.S5) v(xadc.R5) v(xadc.xs5.TO)
+     v(xadc.O6P) v(xadc.O6N) v(xadc.S6) v(xadc.R6) v(xadc.xs6.TO)

* ==============================================================================
* Run and counts
* ==============================================================================

* DMODE is low from power-up: the fixture's pin source is set to ground
* before the run.
.control
set num_threads=1
alter vdmode dc = 0
tran 0.25n 0.59u uic
rusage all

set wr_singlescale
set wr_vecnames
wrdata stages.txt v(vdd) v(clk) v(xadc.K7)
+ v(xadc.O1P) v(xadc.O1N) v(xadc.S1) v(xadc.R1) v(xadc.xs1.TO)
+ v(xadc.O2P) v(xadc.O2N) v(xadc.S2) v(xadc.R2) v(xadc.xs2.TO)
+ v(xadc.O3P) v(xadc.O3N) v(xadc.S3) v(xadc.R3) v(xadc.xs3.TO)
+ v(xadc.O4P) v(xadc.O4N) v(xadc.S4) v(xadc.R4) v(xadc.xs4.TO)
+ v(xadc.O5P) v(xadc.O5N) v(xadc.S5) v(xadc.R5) v(xadc.xs5.TO)
+ v(xadc.O6P) v(xadc.O6N) v(xadc.S6) v(xadc.R6) v(xadc.xs6.TO)

* DVALID and LATE read mid-period after every capture edge of the run
let k = 0
let valids = 0
let lates = 0
while k < 11
  let tk = 85e-9 + k*50e-9
  meas tran dv find v(dvalid) at=$&tk
  meas tran latev find v(late) at=$&tk
  let valids = valids + (dv gt 0.6)
  let lates = lates + (latev gt 0.6)
  let k = k + 1
end
let valid_codes = valids
let late_events = lates
echo "valid_codes = $&valid_codes"
echo "late_events = $&late_events"
.endc

.end
