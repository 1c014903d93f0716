NITAP stage1_sweep: stage-1 residue and code edges over the input range
* ------------------------------------------------------------------------------
* stage1_sweep.sp    stage-1 transfer over +/-0.4 V
* ------------------------------------------------------------------------------

.include $ROOT/spice/nitap_stage1.spice
.include $ROOT/spice/nitap_stage.spice

* ==============================================================================
* Fixture
* ==============================================================================

vdda  vdd    0 {vdd}
.include $ROOT/benches/nitap_bias.inc
vclk  clk_s  0 pulse({vdd} 0 60n 50p 50p 24.95n 50n)
rclk  clk_s  clk  50
vaen  aen_s  0 pwl(0 0 20n 0 20.1n {vdd})
raen  aen_s  aen  500
vrst  rst_s  0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
rrst  rst_s  rst  500
vlow  low    0 0

xladder refp refn vdd t75 t70 t65 t60 t55 t50 t45 vdd 0 nitap_ladder

* The differential input steps by 50 mV a conversion from -0.4 V to +0.4 V,
* each step settled 20 ns before its CLK fall at 60 ns + k * 50 ns.
vinp inp_s 0 pwl(0 0.4
+  85n 0.4    85.1n 0.425  135n 0.425  135.1n 0.45  185n 0.45  185.1n 0.475
+ 235n 0.475 235.1n 0.5    285n 0.5    285.1n 0.525 335n 0.525 335.1n 0.55
+ 385n 0.55  385.1n 0.575  435n 0.575  435.1n 0.6   485n 0.6   485.1n 0.625
+ 535n 0.625 535.1n 0.65   585n 0.65   585.1n 0.675 635n 0.675 635.1n 0.7
+ 685n 0.7   685.1n 0.725  735n 0.725  735.1n 0.75  785n 0.75  785.1n 0.775
+ 835n 0.775 835.1n 0.8)
binn inn_s 0 v = 1.2 - v(inp_s)
rinp inp_s inp 50
rinn inn_s inn 50

* ==============================================================================
* Stage 1 with stage 2 as its load
* ==============================================================================

* Stage 2 acknowledges its own request, as a fast stage 3 would.
xs1 inp inn o1p o1n clk aen rst k2 s1 r1 k1 t65 t55 cm refp refn dzp dzn vdd low
+   qh1 ql1 qto1 qsd1 idle1 vdd 0 nitap_stage1
xs2 o1p o1n o2p o2n r1 k2 r2d s1 s2 r2 t65 t55 cm refp refn dzp dzn vdd rst low
+   qh2 ql2 qto2 qsd2 idle2 vdd 0 nitap_stage
xack r2d r2 vdd 0 sg13g2_buf_1

.ic v(xs1.VTOP)={cmdc0} v(xs1.xcmfb.xc3.1)={cmdc0}
+   v(xs2.xcore.VTOP)={cmdc0} v(xs2.xcore.xcmfb.xc3.1)={cmdc0}
.save v(o1p) v(o1n) v(r1) v(xs1.DH) v(xs1.DL) v(inp) v(inn)

* ==============================================================================
* Figures
* ==============================================================================

* Each line holds the input, the decisions and the residue at stage 1's
* request. residue_max_mv is the largest residue magnitude, and the code
* edges are the first inputs that set DL and DH.
.control
set num_threads=1
tran 0.5n 900n uic
echo "# vin_mv dh dl residue_mv" > sweep.txt
let k = 0
let residue_max_mv = 0
let edge_low_mv = 999
let edge_high_mv = 999
while k < 17
  let tlo = 60e-9 + k*50e-9
  let thi = tlo + 45e-9
  meas tran tr when v(r1)=0.6 rise=1 from=$&tlo to=$&thi
  meas tran vres find v(o1p) at=$&tr
  meas tran vren find v(o1n) at=$&tr
  meas tran dh find v(xs1.DH) at=$&tr
  meas tran dl find v(xs1.DL) at=$&tr
  let vin_mv = -400 + 50*k
  let res_mv = 1e3*(vres - vren)
  let dhv = dh gt 0.6
  let dlv = dl gt 0.6
  if abs(res_mv) gt residue_max_mv
    let residue_max_mv = abs(res_mv)
  end
  if dlv
    if edge_low_mv gt 998
      let edge_low_mv = vin_mv
    end
  end
  if dhv
    if edge_high_mv gt 998
      let edge_high_mv = vin_mv
    end
  end
  echo "$&vin_mv $&dhv $&dlv $&res_mv" >> sweep.txt
  let k = k + 1
end
echo "residue_max_mv = $&residue_max_mv"
echo "edge_low_mv = $&edge_low_mv"
echo "edge_high_mv = $&edge_high_mv"
.endc

.end
