NITAP adc_fs4: 64-sample coherent sine at -1 dBFS near fs/4, typical
* ------------------------------------------------------------------------------
* adc_fs4.sp    whole converter, coherent sine near fs/4
* ------------------------------------------------------------------------------

.include $ROOT/spice/nitap_stage1.spice
.include $ROOT/spice/nitap_stage.spice
.include $ROOT/spice/nitap_flash.spice
.include $ROOT/spice/nitap_adc.spice
.include $ROOT/benches/adc_common.inc

* ==============================================================================
* Stimulus
* ==============================================================================

* 15 cycles in 64 samples at 20 MS/s (fin = 4.6875 MHz), -1 dBFS of the
* 0.8 V differential full scale. scripts/adc_segments.py runs this deck as
* eight segments side by side and sets segment_shift, which advances the
* sine by 8 samples a segment, so the eight records join into one.
.param ampdiff   = 0.3565
.param segment_shift = 0
* Input noise a side, from stage1_noise at tt (sampled kT/C plus an equal
* ring-amplifier share). It is an estimate: transient runs are noiseless.
.param noise_rms = 0.188m
vinp inp_s 0 dc 0.6 sin(0.6 {ampdiff/2} 4.6875e6 0 0 {360*4.6875e6*segment_shift})
vinn inn_s 0 dc 0.6 sin(0.6 {-ampdiff/2} 4.6875e6 0 0 {360*4.6875e6*segment_shift})

* EN is low over the first CLK edge, which resets the control block.
ven en 0 pwl(0 0 80n 0 80.1n {vddd})

* Fast-warm-up build of the control RTL. Every CM_DC starts near its
* converged value, so one warm-up conversion is enough here. RST falls at
* the 310 ns edge, the 360 ns sample is the warm-up conversion and the
* 410 ns sample is the first valid code, read at 535 ns.
.model nitap_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl_fast.vvp"] delay=5p
* CM_DC starts at the value given in nitap_bias.inc.
.ic v(xadc.xs1.VTOP)={cmdc0} v(xadc.xs2.xcore.VTOP)={cmdc0} v(xadc.xs3.xcore.VTOP)={cmdc0}
+   v(xadc.xs1.xcmfb.xc3.1)={cmdc0} v(xadc.xs2.xcore.xcmfb.xc3.1)={cmdc0} v(xadc.xs3.xcore.xcmfb.xc3.1)={cmdc0}
+   v(xadc.xs4.xcore.xcmfb.xc3.1)={cmdc0} v(xadc.xs5.xcore.xcmfb.xc3.1)={cmdc0} v(xadc.xs6.xcore.xcmfb.xc3.1)={cmdc0}
+   v(xadc.xs4.xcore.VTOP)={cmdc0} v(xadc.xs5.xcore.VTOP)={cmdc0} v(xadc.xs6.xcore.VTOP)={cmdc0}

.save v(code) v(dvalid) v(late) v(idle6) v(clk) v(xadc.K7) v(vdd) i(vdda) i(vrefp) i(vrefn) i(vcm)
+     i(vdzp) i(vdzn)
+     v(xadc.O1P) v(xadc.O1N) v(xadc.S1) v(xadc.R1) v(xadc.xs1.TO)
+     v(xadc.O2P) v(xadc.O2N) v(xadc.S2) v(xadc.R2) v(xadc.xs2.TO)
+     v(xadc.O3P) v(xadc.O3N) v(xadc.S3) v(xadc.R3) v(xadc.xs3.TO)
+     v(xadc.O4P) v(xadc.O4N) v(xadc.S4) v(xadc.R4) v(xadc.xs4.TO)
+     v(xadc.O5P) v(xadc.O5N) v(xadc.S5) v(xadc.R5) v(xadc.xs5.TO)
+     v(xadc.O6P) v(xadc.O6N) v(xadc.S6) v(xadc.R6) v(xadc.xs6.TO)

* ==============================================================================
* Run and record
* ==============================================================================

.control
set num_threads=1
tran 0.25n 0.91u uic
rusage all

* every stage's outputs, slew-done, request and timeout, for the per-stage
* common-mode and handshake figures of scripts/stage_stats.py
set wr_singlescale
set wr_vecnames
wrdata stages.txt v(vdd) v(clk) v(xadc.K7)
+ v(xadc.O1P) v(xadc.O1N) v(xadc.S1) v(xadc.R1) v(xadc.xs1.TO)
+ v(xadc.O2P) v(xadc.O2N) v(xadc.S2) v(xadc.R2) v(xadc.xs2.TO)
+ v(xadc.O3P) v(xadc.O3N) v(xadc.S3) v(xadc.R3) v(xadc.xs3.TO)
+ v(xadc.O4P) v(xadc.O4N) v(xadc.S4) v(xadc.R4) v(xadc.xs4.TO)
+ v(xadc.O5P) v(xadc.O5N) v(xadc.S5) v(xadc.R5) v(xadc.xs5.TO)
+ v(xadc.O6P) v(xadc.O6N) v(xadc.S6) v(xadc.R6) v(xadc.xs6.TO)

* one record line a conversion, read mid-period
echo "# time_ns code dvalid late" > codes.txt
let k = 0
let lates = 0
let tracks = 0
while k < 17
  let tk = 85e-9 + k*50e-9
  meas tran c find v(code) at=$&tk
  meas tran dv find v(dvalid) at=$&tk
  meas tran latev find v(late) at=$&tk
  let tns = tk*1e9
  let cv = floor(c + 0.5)
  let dvv = dv gt 0.6
  let ltv = latev gt 0.6
  let lates = lates + ltv
  let te = tk + 20e-9
  meas tran i6 find v(idle6) at=$&te
  let tracks = tracks + (i6 gt 0.6)
  echo "$&tns $&cv $&dvv $&ltv" >> codes.txt
  let k = k + 1
end

* power over the 8 recorded conversions
meas tran ivdd  avg i(vdda)  from=0.41u to=0.81u
meas tran irefp avg i(vrefp) from=0.41u to=0.81u
meas tran irefn avg i(vrefn) from=0.41u to=0.81u
meas tran icm   avg i(vcm)   from=0.41u to=0.81u
meas tran idzp  avg i(vdzp)  from=0.41u to=0.81u
meas tran idzn  avg i(vdzn)  from=0.41u to=0.81u
meas tran vsup  avg v(vdd)   from=0.41u to=0.81u
let p_mw = -1e3*(vsup*ivdd + 0.8*irefp + 0.4*irefn + 0.6*icm + (vsup/2)*(idzp + idzn))
echo "p_mw = $&p_mw"

* stage 6 idle 5 ns before every sampling edge, and no flush
let late_events = lates
let stage6_idle = tracks
echo "late_events = $&late_events"
echo "stage6_idle = $&stage6_idle"
.endc

.end
