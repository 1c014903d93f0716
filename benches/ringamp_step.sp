NITAP ringamp_step: stage-1 residue against the ideal, stage 2 as its load
* ------------------------------------------------------------------------------
* ringamp_step.sp    stage-1 and stage-2 residue settling under own timing
* ------------------------------------------------------------------------------

.include $ROOT/spice/nitap_stage1.spice
.include $ROOT/spice/nitap_stage.spice

* ==============================================================================
* Fixture
* ==============================================================================

.option klu
vdda  vdd    0 {vdd}
.include $ROOT/benches/nitap_bias.inc
vclk  clk_s  0 pulse({vdd} 0 60n 50p 50p 200n 400n)
rclk  clk_s  clk  50
vrst  rst_s  0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
rrst  rst_s  rst  500
vaen  aen_s  0 pwl(0 0 20n 0 20.1n {vdd})
raen  aen_s  aen  500
vhold hold   0 {vdd}

xladder refp refn vdd t75 t70 t65 t60 t55 t50 t45 vdd 0 nitap_ladder

* Stage 1 drives stage 2 through the real handshake. Stage 2 takes its
* comparator clock from stage 1's slew-done, samples on stage 1's request
* and acknowledges it. Nothing acknowledges stage 2, so it amplifies to the
* end of the run. Stage 3, held in track by its reset, is stage 2's load and
* its comparators are clocked by stage 2's slew-done. With hold2 set, stage
* 2 stays in track as a plain load, and stage 1 then amplifies to the end of
* the run.
.param vin = 0
.param hold2 = 0
vinp  inp_s  0 {0.6 + vin/2}
vinn  inn_s  0 {0.6 - vin/2}
rinp  inp_s  inp 50
rinn  inn_s  inn 50
vrst2 rst2_s 0 pwl(0 {vdd} 30n {vdd} 30.1n {hold2})
rrst2 rst2_s rst2 500
xs1 inp inn op1 on1 clk aen rst ack1 sd1 req1 smp1 t65 t55 cm refp refn dzp dzn vdd 0
+   qh1 ql1 qto1 qsd1 idle1 vdd 0 nitap_stage1
xs2 op1 on1 op2 on2 req1 ack1 0 sd1 sd2 req2 t65 t55 cm refp refn dzp dzn vdd rst2 0
+   qh2 ql2 qto2 qsd2 idle2 vdd 0 nitap_stage
xs3 op2 on2 op3 on3 req2 ack3 0 sd2 sd3 req3 t65 t55 cm refp refn dzp dzn vdd vdd 0
+   qh3 ql3 qto3 qsd3 idle3 vdd 0 nitap_stage

* CM_DC starts near its converged value. cap_cmim holds its charge behind a
* series resistor, so the PDK model's inner node (xc3.1) needs the same value.
.ic v(xs1.VTOP)={cmdc0} v(xs1.xcmfb.xc3.1)={cmdc0} v(xs2.xcore.VTOP)={cmdc0} v(xs2.xcore.xcmfb.xc3.1)={cmdc0}
+   v(xs3.xcore.VTOP)={cmdc0} v(xs3.xcore.xcmfb.xc3.1)={cmdc0}

.save v(clk) v(inp) v(inn) v(op1) v(on1) v(op2) v(on2) v(sd1) v(req1) v(sd2) v(req2)
+     v(xs1.TO) v(xs2.TO) v(xs1.DH) v(xs1.DL) v(xs2.DH) v(xs2.DL) v(xs2.TT) v(xs1.TT) v(xs1.CMPCK)

* ==============================================================================
* Figures
* ==============================================================================

* Each input is a run of its own, which costs far less than copies side by
* side because no run then takes the time steps of the others.
* The ideal residue is 2 Vin - D Vref with the nominal ratio, Vref = 0.4 V
* and D from the stage's own comparators. Stage 1 is judged at its request
* (settle_mv) and at its slew-done (early_q_mv). Stage 2 is judged the same
* way against its own ideal, taken from what it sampled when its top plate
* opened. cm_sd_mv and cm_req_mv are the worst output common-mode errors of
* both stages at those instants. ring_mv is the peak-to-peak residue of the
* held runs over the last 2 ns of 20 ns after slew-done.
.control
set num_threads=1
set settle_mv = 0
set early_q_mv = 0
set settle2_mv = 0
set early_q2_mv = 0
set cm_sd_mv = 0
set cm_req_mv = 0
set ring_mv = 0
set stage1_ns = 0
set stage2_ns = 0
set timeouts = 0
set aperture_mv = 0

* differential inputs and the stage-1 residues they give: both ends, small
* residues, and both sides of the +/-0.1 V code edges
foreach input -0.39 -0.21 -0.12 -0.085 -0.003 0.015 0.085 0.115 0.39
  alterparam vin = $input
  alterparam hold2 = 0
  reset
  tran 0.1n 90n uic
  let vref = 0.4
  meas tran tclk when v(clk)=0.6 fall=1
  let vdiff = v(inp) - v(inn)
  let vd1 = v(op1) - v(on1)
  let vc1 = 0.5*(v(op1) + v(on1)) - 0.6
  let vd2 = v(op2) - v(on2)
  let vc2 = 0.5*(v(op2) + v(on2)) - 0.6
  meas tran tsd1 when v(sd1)=0.6 rise=1 from=$&tclk
  meas tran treq1 when v(req1)=0.6 rise=1 from=$&tclk
  meas tran ttop2 when v(xs2.TT)=0.6 fall=1 from=$&tclk
  meas tran tsd2 when v(sd2)=0.6 rise=1 from=$&tclk
  meas tran treq2 when v(req2)=0.6 rise=1 from=$&tclk
  meas tran vi find vdiff at=$&treq1
  meas tran d1h find v(xs1.DH) at=$&treq1
  meas tran d1l find v(xs1.DL) at=$&treq1
  meas tran r1req find vd1 at=$&treq1
  meas tran r1sd find vd1 at=$&tsd1
  meas tran c1sd find vc1 at=$&tsd1
  meas tran c1req find vc1 at=$&treq1
  meas tran r1top find vd1 at=$&ttop2
  meas tran d2h find v(xs2.DH) at=$&treq2
  meas tran d2l find v(xs2.DL) at=$&treq2
  meas tran r2req find vd2 at=$&treq2
  meas tran r2sd find vd2 at=$&tsd2
  meas tran c2sd find vc2 at=$&tsd2
  meas tran c2req find vc2 at=$&treq2
  let tend1 = treq1 + 1e-9
  let tend2 = treq2 + 1e-9
  meas tran to1max max v(xs1.TO) from=$&tclk to=$&tend1
  meas tran to2max max v(xs2.TO) from=$&treq1 to=$&tend2
  meas tran ttfall when v(xs1.TT)=0.6 fall=1 from=$&tclk
  meas tran ckrise when v(xs1.CMPCK)=0.6 rise=1 from=$&tclk
  let dec1 = (d1h gt 0.6) + (d1l gt 0.6) - 1
  let dec2 = (d2h gt 0.6) + (d2l gt 0.6) - 1
  let ideal1 = 2*vi - dec1*vref
  let ideal2 = 2*r1top - dec2*vref
  let e1req = 1e3*abs(r1req - ideal1)
  let e1sd = 1e3*abs(r1sd - ideal1)
  let e2req = 1e3*abs(r2req - ideal2)
  let e2sd = 1e3*abs(r2sd - ideal2)
  let cmsd = 1e3*abs(c1sd)
  if 1e3*abs(c2sd) gt cmsd
    let cmsd = 1e3*abs(c2sd)
  end
  let cmreq = 1e3*abs(c1req)
  if 1e3*abs(c2req) gt cmreq
    let cmreq = 1e3*abs(c2req)
  end
  let t1 = 1e9*(treq1 - tclk)
  let t2 = 1e9*(treq2 - treq1)
  let to = $timeouts + (to1max gt 0.6) + (to2max gt 0.6)
* The stage-1 comparators are clocked by their own edge, not by the
* top-plate switch, and at Nyquist the input moves 25 mV/ns.
  let aperture = 25e9*abs(ckrise - ttfall)
  echo "vin $&vi: D1 $&dec1, residue $&r1req at request, $&r1sd at slew-done, ideal $&ideal1; D2 $&dec2, residue $&r2req, ideal $&ideal2; $&t1 ns, $&t2 ns"
  if e1req gt $settle_mv
    set settle_mv = "$&e1req"
  end
  if e1sd gt $early_q_mv
    set early_q_mv = "$&e1sd"
  end
  if e2req gt $settle2_mv
    set settle2_mv = "$&e2req"
  end
  if e2sd gt $early_q2_mv
    set early_q2_mv = "$&e2sd"
  end
  if cmsd gt $cm_sd_mv
    set cm_sd_mv = "$&cmsd"
  end
  if cmreq gt $cm_req_mv
    set cm_req_mv = "$&cmreq"
  end
  if t1 gt $stage1_ns
    set stage1_ns = "$&t1"
  end
  if t2 gt $stage2_ns
    set stage2_ns = "$&t2"
  end
  if aperture gt $aperture_mv
    set aperture_mv = "$&aperture"
  end
  set timeouts = "$&to"
  destroy all
end

* stability: stage 1 held in amplification, large and small residue
foreach input 0.39 -0.21
  alterparam vin = $input
  alterparam hold2 = 1.2
  reset
  tran 0.1n 90n uic
  let vd1 = v(op1) - v(on1)
  meas tran tclk when v(clk)=0.6 fall=1
  meas tran tsd1 when v(sd1)=0.6 rise=1 from=$&tclk
  let tring = tsd1 + 18e-9
  let tfinal = tsd1 + 20e-9
  meas tran vmax max vd1 from=$&tring to=$&tfinal
  meas tran vmin min vd1 from=$&tring to=$&tfinal
  let ring = 1e3*(vmax - vmin)
  if ring gt $ring_mv
    set ring_mv = "$&ring"
  end
  destroy all
end

echo "settle_mv = $settle_mv"
echo "early_q_mv = $early_q_mv"
echo "settle2_mv = $settle2_mv"
echo "early_q2_mv = $early_q2_mv"
echo "cm_sd_mv = $cm_sd_mv"
echo "cm_req_mv = $cm_req_mv"
echo "ring_mv = $ring_mv"
echo "stage1_ns = $stage1_ns"
echo "stage2_ns = $stage2_ns"
echo "timeouts = $timeouts"
echo "aperture_mv = $aperture_mv"
.endc

.end
