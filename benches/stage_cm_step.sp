NITAP stage_cm_step: common-mode gain and common-mode loop of the stage 2 to 6 cell
* ------------------------------------------------------------------------------
* stage_cm_step.sp    input common-mode step through one stage 2 to 6 cell
* ------------------------------------------------------------------------------

.include $ROOT/spice/nitap_stage.spice

* ==============================================================================
* Fixture
* ==============================================================================

.option klu
vdda  vdd    0 {vdd}
.include $ROOT/benches/nitap_bias.inc
vrst  rst_s  0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
rrst  rst_s  rst  500

xladder refp refn vdd t75 t70 t65 t60 t55 t50 t45 vdd 0 nitap_ladder

* The previous stage is replaced by its slew-done and request edges and by a
* residue of 0.05 V around the common mode vcmi. Its slew-done clocks the
* comparators 2 ns before the request, as in normal operation.
.param vcmi = 0.6
.param vdiff = 0.05
vinp  inp_s  0 {vcmi + vdiff/2}
vinn  inn_s  0 {vcmi - vdiff/2}
rinp  inp_s  inp 200
rinn  inn_s  inn 200
vsdi  sdi_s  0 pulse(0 {vdd} 40n 50p 50p 4n 400n)
rsdi  sdi_s  sdi  200
vreq  req_s  0 pulse(0 {vdd} 42n 50p 50p 2n 400n)
rreq  req_s  reqi 200

* The stage under test samples, acknowledges and amplifies. The next stage is
* the same cell held in track by its reset, so it loads the outputs and is
* clocked by slew-done, and nothing acknowledges the stage under test, which
* therefore amplifies to the end of the run.
xs2 inp inn op2 on2 reqi ack2 ack3 sdi sd2 req2 t65 t55 cm refp refn dzp dzn vdd rst 0
+   qh2 ql2 qto2 qsd2 idle2 vdd 0 nitap_stage
xs3 op2 on2 op3 on3 req2 ack3 0 sd2 sd3 req3 t65 t55 cm refp refn dzp dzn vdd vdd 0
+   qh3 ql3 qto3 qsd3 idle3 vdd 0 nitap_stage

.ic v(xs2.xcore.VTOP)={cmdc0} v(xs2.xcore.xcmfb.xc3.1)={cmdc0} v(xs3.xcore.VTOP)={cmdc0} v(xs3.xcore.xcmfb.xc3.1)={cmdc0}

.save v(op2) v(on2) v(sd2) v(req2)

* ==============================================================================
* Figures
* ==============================================================================

* Two runs differ only in the input common mode, 0.6 V and 0.62 V. The
* output common-mode step is read at the request, with no CMFB update in
* between, and is ideally 2C/(C + 2Cc) x 20 mV = 24 mV. cm_sd_mv and
* cm_req_mv are the larger output common-mode errors of the two runs at
* slew-done and at the request. CM_DC stays at its bench start value, so
* both include the static error that the CMFB trims in operation. cm_ring_mv is the peak-to-peak output common
* mode over the last 2 ns of 20 ns after slew-done.
.control
set num_threads=1
set cm_ring_mv = 0
set cm_sd_mv = 0
set cm_req_mv = 0
set k = 0
foreach cmi 0.6 0.62
  alterparam vcmi = $cmi
  reset
  tran 0.1n 70n uic
  let vc = 0.5*(v(op2) + v(on2)) - 0.6
  meas tran tsd when v(sd2)=0.6 rise=1 from=40n
  meas tran treq when v(req2)=0.6 rise=1 from=40n
  meas tran csd find vc at=$&tsd
  meas tran creq find vc at=$&treq
  let tring = tsd + 18e-9
  let tfinal = tsd + 20e-9
  meas tran cmax max vc from=$&tring to=$&tfinal
  meas tran cmin min vc from=$&tring to=$&tfinal
  let ring = 1e3*(cmax - cmin)
  let esd = 1e3*abs(csd)
  let ereq = 1e3*abs(creq)
  let tstage = 1e9*(treq - 42e-9)
  echo "input common mode $cmi V: output common mode $&csd V at slew-done, $&creq V at request, $&tstage ns"
  if ring gt $cm_ring_mv
    set cm_ring_mv = "$&ring"
  end
  if esd gt $cm_sd_mv
    set cm_sd_mv = "$&esd"
  end
  if ereq gt $cm_req_mv
    set cm_req_mv = "$&ereq"
  end
  if $k = 0
    set creq0 = "$&creq"
    set k = 1
  else
    let step = 1e3*(creq - $creq0)
    set cm_step_mv = "$&step"
  end
  destroy all
end
echo "cm_step_mv = $cm_step_mv"
echo "cm_sd_mv = $cm_sd_mv"
echo "cm_req_mv = $cm_req_mv"
echo "cm_ring_mv = $cm_ring_mv"
.endc

.end
