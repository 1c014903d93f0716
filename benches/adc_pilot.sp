NITAP adc_pilot: CPU cost of four conversions
* ------------------------------------------------------------------------------
* adc_pilot.sp    whole converter, simulation cost a conversion
* ------------------------------------------------------------------------------

.include $ROOT/spice/nitap_stage1.spice
.include $ROOT/spice/nitap_stage.spice
.include $ROOT/spice/nitap_flash.spice
.include $ROOT/spice/nitap_adc.spice
.include $ROOT/benches/adc_common.inc

.param ampdiff   = 0.3565
.param noise_rms = 0.1m
vinp inp_s 0 dc 0.6 sin(0.6 {ampdiff/2} 4.6875e6 0 0 0)
vinn inn_s 0 dc 0.6 sin(0.6 {-ampdiff/2} 4.6875e6 0 0 0)
ven en 0 pwl(0 0 80n 0 80.1n {vddd})

.model nitap_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl_fast.vvp"] delay=5p
.ic v(xadc.xs1.VTOP)=0.6 v(xadc.xs2.xcore.VTOP)=0.6 v(xadc.xs3.xcore.VTOP)=0.6
+   v(xadc.xs4.xcore.VTOP)=0.6 v(xadc.xs5.xcore.VTOP)=0.6 v(xadc.xs6.xcore.VTOP)=0.6
+   v(xadc.xs1.xcmfb.xc3.1)=0.6 v(xadc.xs2.xcore.xcmfb.xc3.1)=0.6 v(xadc.xs3.xcore.xcmfb.xc3.1)=0.6
+   v(xadc.xs4.xcore.xcmfb.xc3.1)=0.6 v(xadc.xs5.xcore.xcmfb.xc3.1)=0.6 v(xadc.xs6.xcore.xcmfb.xc3.1)=0.6

.save v(code) v(dvalid) v(late) v(rst) v(idle6) v(xadc.R1) v(xadc.R6) v(xadc.K7)
+     v(xadc.O1P) v(xadc.O1N) v(xadc.S1) v(xadc.S6) v(xadc.xs1.AMP) v(xadc.xs6.AMP)

* Stage 1 first samples at the CLK fall of 310 ns, so the run stops just
* before it and again after four conversions. The difference of the two
* resource reports is the cost of four conversions.
.control
set num_threads=1
stop when time = 300n
tran 0.1n 505n uic
rusage time totiter traniter trantime
resume
rusage time totiter traniter trantime
meas tran r1_up when v(xadc.R1)=0.6 rise=last
meas tran k7_up when v(xadc.K7)=0.6 rise=last
meas tran rst_fall when v(rst)=0.6 fall=1
.endc

.end
