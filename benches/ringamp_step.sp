NITAP ringamp_step: stage-1 settling and stability with stage 2 as its load
* ------------------------------------------------------------------------------
* ringamp_step.sp    stage-1 residue settling under its own timing
* ------------------------------------------------------------------------------

.include $ROOT/spice/nitap_stage1.spice
.include $ROOT/spice/nitap_stage.spice

* ==============================================================================
* Fixture
* ==============================================================================

vdda  vdd    0 {vdd}
vrefp refp_s 0 0.8
vrefn refn_s 0 0.4
vcm   cm_s   0 0.6
vdzp  dzp_s  0 {vdd/2 - max(0.01, 0.01 + 0.4*(1.2 - vdd))}
vdzn  dzn_s  0 {vdd/2 + max(0.01, 0.01 + 0.4*(1.2 - vdd))}
rrefp refp_s refp 20
rrefn refn_s refn 20
rcm   cm_s   cm   20
rdzp  dzp_s  dzp  1k
rdzn  dzn_s  dzn  1k
cdzp  dzp    0    1p
cdzn  dzn    0    1p
vclk  clk_s  0 pulse({vdd} 0 60n 50p 50p 200n 400n)
rclk  clk_s  clk  50
vrst  rst_s  0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
rrst  rst_s  rst  500
vaen  aen_s  0 pwl(0 0 20n 0 20.1n {vdd})
raen  aen_s  aen  500
vhold hold   0 {vdd}
vlow  low    0 0

xladder refp refn vdd t75 t70 t65 t60 t55 t50 t45 vdd 0 nitap_ladder

* ==============================================================================
* Three stage-1 copies: residues of +0.4 V, -0.4 V and +0.04 V
* ==============================================================================

* Stage 2 is held in reset, so it tracks stage 1's output as its real load
* and never acknowledges. Stage 1 therefore keeps amplifying after its own
* request, which gives the long hold for the stability figure.
vapi api_s 0 0.8
vani ani_s 0 0.4
rapi api_s api 50
rani ani_s ani 50
xs1a api ani opa ona clk aen rst acka sda reqa smpa t65 t55 cm refp refn dzp dzn vdd low
+    qha qla qtoa qsda idlea vdd 0 nitap_stage1
xs2a opa ona o2pa o2na reqa acka low sda sd2a req2a t65 t55 cm refp refn dzp dzn vdd hold low
+    qh2a ql2a qto2a qsd2a idle2a vdd 0 nitap_stage

vbpi bpi_s 0 0.4
vbni bni_s 0 0.8
rbpi bpi_s bpi 50
rbni bni_s bni 50
xs1b bpi bni opb onb clk aen rst ackb sdb reqb smpb t65 t55 cm refp refn dzp dzn vdd low
+    qhb qlb qtob qsdb idleb vdd 0 nitap_stage1
xs2b opb onb o2pb o2nb reqb ackb low sdb sd2b req2b t65 t55 cm refp refn dzp dzn vdd hold low
+    qh2b ql2b qto2b qsd2b idle2b vdd 0 nitap_stage

vcpi cpi_s 0 0.61
vcni cni_s 0 0.59
rcpi cpi_s cpi 50
rcni cni_s cni 50
xs1c cpi cni opc onc clk aen rst ackc sdc reqc smpc t65 t55 cm refp refn dzp dzn vdd low
+    qhc qlc qtoc qsdc idlec vdd 0 nitap_stage1
xs2c opc onc o2pc o2nc reqc ackc low sdc sd2c req2c t65 t55 cm refp refn dzp dzn vdd hold low
+    qh2c ql2c qto2c qsd2c idle2c vdd 0 nitap_stage

* CM_DC starts near its converged value. cap_cmim holds its charge behind a
* series resistor, so the PDK model's inner node (xc3.1) needs the same value.
* Converged CM_DC follows the first inverter's trip point, about 0.51,
* 0.554 and 0.606 V at 1.08, 1.2 and 1.32 V.
.param cmdc0 = {0.558 + 0.4*(vdd - 1.2)}
.ic v(xs1a.VTOP)={cmdc0} v(xs1b.VTOP)={cmdc0} v(xs1c.VTOP)={cmdc0}
+   v(xs1a.xcmfb.xc3.1)={cmdc0} v(xs1b.xcmfb.xc3.1)={cmdc0} v(xs1c.xcmfb.xc3.1)={cmdc0}
.save v(opa) v(ona) v(opb) v(onb) v(opc) v(onc) v(sda) v(sdb) v(sdc)
+     v(reqa) v(reqb) v(reqc) v(xs1a.AMP) v(xs1b.AMP) v(xs1c.AMP)
+     v(xs1a.TO) v(xs1b.TO) v(xs1c.TO) v(xs1a.TT) v(xs1a.CMPCK)

* ==============================================================================
* Figures
* ==============================================================================

* settle_mv is the differential residue at stage 1's request (the instant
* its own timing hands the residue on) against the residue 20 ns after
* slew-done. ring_mv is the peak-to-peak residue over the last 2 ns of that
* 20 ns hold. The worst copy is printed.
.control
set num_threads=1
tran 0.1n 100n uic
let settle_mv = 0
let ring_mv = 0
let early_q_mv = 0
let slew_ns = 0
let timeouts = 0
let ampa = v(xs1a.AMP)
let ampb = v(xs1b.AMP)
let ampc = v(xs1c.AMP)
let toa = v(xs1a.TO)
let tob = v(xs1b.TO)
let toc = v(xs1c.TO)
foreach copy a b c
  let vd = v(op$copy) - v(on$copy)
  meas tran tamp when amp$copy=0.6 rise=last
  meas tran tsd when v(sd$copy)=0.6 rise=last
  meas tran treq when v(req$copy)=0.6 rise=last
  meas tran tto max to$copy from=50n
  let tfinal = tsd + 20e-9
  let tring = tsd + 18e-9
  meas tran vreq find vd at=$&treq
  meas tran vfin find vd at=$&tfinal
  meas tran vmax max vd from=$&tring to=$&tfinal
  meas tran vmin min vd from=$&tring to=$&tfinal
  meas tran vsd find vd at=$&tsd
  let err = 1e3*abs(vreq - vfin)
  let early = 1e3*abs(vsd - vfin)
  let ring = 1e3*(vmax - vmin)
  let slew = 1e9*(tsd - tamp)
  echo "copy $copy: residue $&vfin V, slew $&slew ns, error $&err mV, ring $&ring mV"
  if err gt settle_mv
    let settle_mv = err
  end
  if early gt early_q_mv
    let early_q_mv = early
  end
  if ring gt ring_mv
    let ring_mv = ring
  end
  if slew gt slew_ns
    let slew_ns = slew
  end
  let timeouts = timeouts + (tto gt 0.6)
end
* early quantization: the residue error when the next stage's comparators
* are clocked (slew-done), against the 30 mV budget
echo "early_q_mv = $&early_q_mv"

* aperture: the stage-1 comparators are clocked by their own edge, not by
* the top-plate switch, and at Nyquist the input moves 25 mV/ns
meas tran ttfall when v(xs1a.TT)=0.6 fall=last
meas tran ckrise when v(xs1a.CMPCK)=0.6 rise=last
let aperture_ps = 1e12*abs(ckrise - ttfall)
let aperture_mv = 25*abs(ckrise - ttfall)*1e9
echo "aperture_ps = $&aperture_ps"
echo "aperture_mv = $&aperture_mv"
echo "settle_mv = $&settle_mv"
echo "ring_mv = $&ring_mv"
echo "slew_ns = $&slew_ns"
echo "timeouts = $&timeouts"
.endc

.end
