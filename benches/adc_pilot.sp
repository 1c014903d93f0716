NITAP adc_pilot: CPU cost of the pre-roll and four conversions
* ------------------------------------------------------------------------------
* adc_pilot.sp    whole converter, simulation cost of four conversions
* ------------------------------------------------------------------------------

.include $ROOT/spice/nitap_stage1.spice
.include $ROOT/spice/nitap_stage.spice
.include $ROOT/spice/nitap_flash.spice
.include $ROOT/spice/nitap_adc.spice
.include $ROOT/benches/adc_common.inc

.param ampdiff   = 0.3565
* Input noise a side, from stage1_noise at tt (sampled kT/C plus an equal
* ring-amplifier share). It is an estimate: transient runs are noiseless.
.param noise_rms = 0.188m
vinp inp_s 0 dc 0.6 sin(0.6 {ampdiff/2} 4.6875e6 0 0 0)
vinn inn_s 0 dc 0.6 sin(0.6 {-ampdiff/2} 4.6875e6 0 0 0)
ven en 0 pwl(0 0 80n 0 80.1n {vddd})

.model nitap_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl_fast.vvp"] delay=5p
* CM_DC starts at the value given in nitap_bias.inc.
.ic v(xadc.xs1.VTOP)={cmdc0} v(xadc.xs2.xcore.VTOP)={cmdc0} v(xadc.xs3.xcore.VTOP)={cmdc0}
+   v(xadc.xs4.xcore.VTOP)={cmdc0} v(xadc.xs5.xcore.VTOP)={cmdc0} v(xadc.xs6.xcore.VTOP)={cmdc0}
+   v(xadc.xs1.xcmfb.xc3.1)={cmdc0} v(xadc.xs2.xcore.xcmfb.xc3.1)={cmdc0} v(xadc.xs3.xcore.xcmfb.xc3.1)={cmdc0}
+   v(xadc.xs4.xcore.xcmfb.xc3.1)={cmdc0} v(xadc.xs5.xcore.xcmfb.xc3.1)={cmdc0} v(xadc.xs6.xcore.xcmfb.xc3.1)={cmdc0}

.save v(code) v(dvalid) v(late) v(vdd) v(clk) v(xadc.K7)
+     v(xadc.O1P) v(xadc.O1N) v(xadc.S1) v(xadc.R1) v(xadc.xs1.TO)
+     v(xadc.O2P) v(xadc.O2N) v(xadc.S2) v(xadc.R2) v(xadc.xs2.TO)
+     v(xadc.O3P) v(xadc.O3N) v(xadc.S3) v(xadc.R3) v(xadc.xs3.TO)
+     v(xadc.O4P) v(xadc.O4N) v(xadc.S4) v(xadc.R4) v(xadc.xs4.TO)
+     v(xadc.O5P) v(xadc.O5N) v(xadc.S5) v(xadc.R5) v(xadc.xs5.TO)
+     v(xadc.O6P) v(xadc.O6N) v(xadc.S6) v(xadc.R6) v(xadc.xs6.TO)

* Stage 1 first samples at the CLK fall of 310 ns, so the run holds the
* 310 ns pre-roll and four conversions. An adc_fs4 segment holds the same
* pre-roll and 21 conversions, and the two resource reports give the cost
* of a conversion.
.control
set num_threads=1
stop when time > 310n
tran 0.25n 510n uic
rusage time totiter traniter tranpoints
delete all
resume
rusage time totiter traniter tranpoints

* codes read mid-period, and every stage's waveforms for stage_stats.py
let k = 0
while k < 4
  let tk = 335e-9 + k*50e-9
  meas tran c find v(code) at=$&tk
  meas tran dv find v(dvalid) at=$&tk
  meas tran lt find v(late) at=$&tk
  echo "code at $&tk s: $&c, dvalid $&dv, late $&lt"
  let k = k + 1
end
set wr_singlescale
set wr_vecnames
wrdata stages.txt v(vdd) v(clk) v(xadc.K7)
+ v(xadc.O1P) v(xadc.O1N) v(xadc.S1) v(xadc.R1) v(xadc.xs1.TO)
+ v(xadc.O2P) v(xadc.O2N) v(xadc.S2) v(xadc.R2) v(xadc.xs2.TO)
+ v(xadc.O3P) v(xadc.O3N) v(xadc.S3) v(xadc.R3) v(xadc.xs3.TO)
+ v(xadc.O4P) v(xadc.O4N) v(xadc.S4) v(xadc.R4) v(xadc.xs4.TO)
+ v(xadc.O5P) v(xadc.O5N) v(xadc.S5) v(xadc.R5) v(xadc.xs5.TO)
+ v(xadc.O6P) v(xadc.O6N) v(xadc.S6) v(xadc.R6) v(xadc.xs6.TO)
.endc

.end
