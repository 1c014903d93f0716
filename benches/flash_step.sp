NITAP flash_step: backend flash decisions on the residue of stage 6
* ------------------------------------------------------------------------------
* flash_step.sp    stage 2 to 6 cell as stage 6, with the flash as its load
* ------------------------------------------------------------------------------

.include $ROOT/spice/nitap_stage.spice
.include $ROOT/spice/nitap_flash.spice

* ==============================================================================
* Fixture
* ==============================================================================

.option klu
vdda  vdd    0 {vdd}
.include $ROOT/benches/nitap_bias.inc
vrst  rst_s  0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
rrst  rst_s  rst  500

xladder refp refn vdd t75 t70 t65 t60 t55 t50 t45 vdd 0 nitap_ladder

* Stage 5 is replaced by its slew-done and request edges and a residue vdiff
* at the common mode; its slew-done clocks stage 6's comparators 2 ns before
* the request, as in normal operation.
.param vdiff = 0
vinp  inp_s  0 {0.6 + vdiff/2}
vinn  inn_s  0 {0.6 - vdiff/2}
rinp  inp_s  inp 200
rinn  inn_s  inn 200
vsdi  sdi_s  0 pulse(0 {vdd} 40n 50p 50p 4n 400n)
rsdi  sdi_s  sdi  200
vreq  req_s  0 pulse(0 {vdd} 42n 50p 50p 2n 400n)
rreq  req_s  reqi 200

* Stage 6 and the flash as in nitap_adc: the flash is clocked by stage 6's
* request and acknowledges it once its latches have resolved.
xs6 inp inn op6 on6 reqi ack6 ack7 sdi sd6 req6 t65 t55 cm refp refn dzp dzn vdd rst 0
+   qh6 ql6 qto6 qsd6 idle6 vdd 0 nitap_stage
xfl op6 on6 req6 req6 ack7 0 eoc ft0 ft1 ft2 t70 t60 t50 cm vdd 0 nitap_flash

.ic v(xs6.xcore.VTOP)={cmdc0} v(xs6.xcore.xcmfb.xc3.1)={cmdc0}

.save v(op6) v(on6) v(sd6) v(req6) v(ft0) v(ft1) v(ft2)

* ==============================================================================
* Figures
* ==============================================================================

* The inputs put stage 6's residue (2 vdiff - D x 0.4 V) on both sides of
* the flash thresholds at -0.2, 0 and +0.2 V. The flash decides on the
* request and is judged against the residue there, which is the settled
* value the code stands for. flash_err_mv is the largest distance from its
* threshold of a residue that the flash put on the wrong side (0 when every
* decision is right); kick_mv is the largest residue change between
* slew-done and the request. CM_DC stays at its bench start value, so stage
* 6's common mode carries the static error that the CMFB trims in
* operation.
.control
set num_threads=1
set flash_err_mv = 0
set kick_mv = 0
foreach input -0.32 -0.31 -0.305 -0.3 -0.295 -0.29 -0.003 0.003 0.29 0.295 0.3 0.305 0.31 0.32
  alterparam vdiff = $input
  reset
  tran 0.1n 60n uic
  let vd = v(op6) - v(on6)
  let vc = 0.5*(v(op6) + v(on6)) - 0.6
  meas tran tsd when v(sd6)=0.6 rise=1 from=40n
  meas tran treq when v(req6)=0.6 rise=1 from=40n
  meas tran rsd find vd at=$&tsd
  meas tran rreq find vd at=$&treq
  meas tran csd find vc at=$&tsd
  meas tran rmin min vd from=$&tsd to=$&treq
  meas tran rmax max vd from=$&tsd to=$&treq
  let tread = treq + 1e-9
  meas tran f0 find v(ft0) at=$&tread
  meas tran f1 find v(ft1) at=$&tread
  meas tran f2 find v(ft2) at=$&tread
  let code = (f0 gt 0.6) + (f1 gt 0.6) + (f2 gt 0.6)
  let ideal = (rreq gt -0.2) + (rreq gt 0) + (rreq gt 0.2)
  let miss = 0
  if code ne ideal
    let d0 = 1e3*abs(rreq + 0.2)
    let d1 = 1e3*abs(rreq)
    let d2 = 1e3*abs(rreq - 0.2)
    let miss = d0
    if d1 lt miss
      let miss = d1
    end
    if d2 lt miss
      let miss = d2
    end
  end
  let kick = 1e3*(rmax - rmin)
  echo "vdiff $input: residue $&rsd V at slew-done, $&rreq V at request, common mode $&csd V off at slew-done, flash code $&code, ideal $&ideal"
  if miss gt $flash_err_mv
    set flash_err_mv = "$&miss"
  end
  if kick gt $kick_mv
    set kick_mv = "$&kick"
  end
  destroy all
end
echo "flash_err_mv = $flash_err_mv"
echo "kick_mv = $kick_mv"
.endc

.end
