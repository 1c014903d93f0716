NITAP adc_burst: wake from railed bias, then a 32-sample coherent sine
* ------------------------------------------------------------------------------
* adc_burst.sp    whole converter, enable to first valid code
* ------------------------------------------------------------------------------

.include $ROOT/spice/nitap_stage1.spice
.include $ROOT/spice/nitap_stage.spice
.include $ROOT/spice/nitap_flash.spice
.include $ROOT/spice/nitap_adc.spice
.include $ROOT/benches/adc_common.inc

* ==============================================================================
* Stimulus
* ==============================================================================

* 7 cycles in 32 samples at 20 MS/s (fin = 4.375 MHz), -1 dBFS.
.param ampdiff   = 0.3565
* Input noise a side, from stage1_noise at tt (sampled kT/C plus an equal
* ring-amplifier share). It is an estimate: transient runs are noiseless.
.param noise_rms = 0.188m
vinp inp_s 0 dc 0.6 sin(0.6 {ampdiff/2} 4.375e6 0 0 0)
vinn inn_s 0 dc 0.6 sin(0.6 {-ampdiff/2} 4.375e6 0 0 0)

* EN is low over the first CLK edge and rises at 80 ns.
ven en 0 pwl(0 0 80n 0 80.1n {vddd})

.model nitap_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl.vvp"] delay=5p

* Railed start: every CM_DC at ground and every ring-amplifier output at
* VDD, the case in which every stage times out until its CMFB has moved.
* cap_cmim holds its charge behind a series resistor, so the PDK model's
* inner node of the CM_DC capacitor (xc3.1) is set too. DVALID is due at
* the 1360 ns edge and the 32nd valid code is read at 2935 ns.
.ic v(xadc.xs1.VTOP)=0 v(xadc.xs2.xcore.VTOP)=0 v(xadc.xs3.xcore.VTOP)=0
+   v(xadc.xs4.xcore.VTOP)=0 v(xadc.xs5.xcore.VTOP)=0 v(xadc.xs6.xcore.VTOP)=0
+   v(xadc.xs1.xcmfb.xc3.1)=0 v(xadc.xs2.xcore.xcmfb.xc3.1)=0 v(xadc.xs3.xcore.xcmfb.xc3.1)=0
+   v(xadc.xs4.xcore.xcmfb.xc3.1)=0 v(xadc.xs5.xcore.xcmfb.xc3.1)=0 v(xadc.xs6.xcore.xcmfb.xc3.1)=0
+   v(xadc.O1P)={vdd} v(xadc.O1N)={vdd} v(xadc.O2P)={vdd} v(xadc.O2N)={vdd}
+   v(xadc.O3P)={vdd} v(xadc.O3N)={vdd} v(xadc.O4P)={vdd} v(xadc.O4N)={vdd}
+   v(xadc.O5P)={vdd} v(xadc.O5N)={vdd} v(xadc.O6P)={vdd} v(xadc.O6N)={vdd}

btof tofany 0 v = (v(tof0)>0.6) + (v(tof1)>0.6) + (v(tof2)>0.6)
+                 + (v(tof3)>0.6) + (v(tof4)>0.6) + (v(tof5)>0.6)

.save v(code) v(dvalid) v(late) v(tofany) v(en) v(qto6) v(idle6)

* ==============================================================================
* Run and record
* ==============================================================================

.control
set num_threads=1
tran 0.25n 2.957u uic
rusage all

* every control input but EN, for the capture-edge margin
eprvcd d_clk d_h6 d_h5 d_h4 d_h3 d_h2 d_h1 d_l6 d_l5 d_l4 d_l3 d_l2 d_l1 d_to6 d_to5 d_to4 d_to3 d_to2 d_to1 d_sd6 d_sd5 d_sd4 d_sd3 d_sd2 d_sd1 d_idle6 d_idle5 d_idle4 d_idle3 d_idle2 d_idle1 d_ft2 d_ft1 d_ft0 d_eoc > ctrl_inputs.vcd

* enable to the first valid code
meas tran t_wake trig v(en) val=0.6 rise=1 targ v(dvalid) val=0.6 rise=1
let t_wake_us = t_wake*1e6
echo "t_wake_us = $&t_wake_us"

* one record line a conversion, read mid-period. Timeouts are counted over
* the first 32 valid codes.
echo "# time_ns code dvalid late" > codes.txt
let k = 0
let valid = 0
let timeouts = 0
let lates = 0
let lates_wake = 0
let stage6_settled = -1
let tracks = 0
while k < 58
  let tk = 85e-9 + k*50e-9
  meas tran c find v(code) at=$&tk
  meas tran dv find v(dvalid) at=$&tk
  meas tran latev find v(late) at=$&tk
  meas tran tf find v(tofany) at=$&tk
  let tns = tk*1e9
  let cv = floor(c + 0.5)
  let dvv = dv gt 0.6
  let ltv = latev gt 0.6
  if dvv
    if valid < 32
      let timeouts = timeouts + (tf gt 0.6)
    end
    let valid = valid + 1
  else
    let lates_wake = lates_wake + ltv
  end
  let lates = lates + ltv
  let te = tk + 20e-9
  meas tran t6 find v(qto6) at=$&te
  meas tran i6 find v(idle6) at=$&te
  let tracks = tracks + (i6 gt 0.6)
  if t6 gt 0.6
    let stage6_settled = -1
  else
    if stage6_settled < 0
      let stage6_settled = k
    end
  end
  echo "$&tns $&cv $&dvv $&ltv" >> codes.txt
  let k = k + 1
end
echo "timeouts = $&timeouts"
echo "late_events = $&lates"
echo "late_wake = $&lates_wake"
echo "stage6_settled_cycle = $&stage6_settled"
echo "stage6_idle = $&tracks"
.endc

.end
