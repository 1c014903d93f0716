NITAP control block co-simulation smoke deck
* ==============================================================================
* ctrl_cosim.sp    nitap_ctrl under d_cosim, constant stage bits
* ==============================================================================

.param vddd = 1.2
.param tclk = 50n
.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Clock, enable and constant levels
* ------------------------------------------------------------------------------

vclk clk_src 0 pulse(0 {vddd} 0 75p 75p {tclk/2-75p} {tclk})
rclk clk_src clk 100
cclk clk 0 20f

ven en_src 0 pulse(0 {vddd} 130n 75p 75p 10u 20u)
ren en_src en 100
cen en 0 20f

vhi hi_src 0 {vddd}
rhi hi_src hi 100
chi hi 0 20f

rlo lo 0 100
clo lo 0 20f

* ------------------------------------------------------------------------------
* Control block
* ------------------------------------------------------------------------------
* Input rows after CLK and EN: H6..H1, L6..L1, TO6..TO1, SD6..SD1, IDLE6..IDLE1
* and FT2 FT1 FT0 EOC. Stage codes d1 = 2, d2 = 1, d6 = 1 and FT = 001 give
* 128 + 32 + 2 + 1 = 163. Stage 2 shows a timeout without slew-done.
* d_cosim adds 1 ns to every output unless its own delay is set.

abridge_in [clk en hi lo] [d_clk d_en d_hi d_lo] tobits
.model tobits adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=2p fall_delay=2p

actrl [d_clk d_en
+      d_lo d_lo d_lo d_lo d_lo d_hi
+      d_hi d_lo d_lo d_lo d_hi d_hi
+      d_lo d_lo d_lo d_lo d_hi d_lo
+      d_hi d_hi d_hi d_hi d_lo d_hi
+      d_hi d_hi d_hi d_hi d_hi d_hi
+      d_lo d_lo d_hi d_hi]
+     [d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+      d_dvalid d_late
+      d_to5 d_to4 d_to3 d_to2 d_to1 d_to0
+      d_aen d_rst d_coarse] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl.vvp"] delay=5p

abridge_out [d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+            d_dvalid d_late d_to5 d_to4 d_to3 d_to2 d_to1 d_to0 d_aen d_rst d_coarse]
+           [dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+            dvalid late to5 to4 to3 to2 to1 to0 aen rst coarse] tolevels
.model tolevels dac_bridge out_low=0 out_high={vddd} input_load=1f t_rise=50p t_fall=50p

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* The fourth falling CLK edge (175 ns) is the first to see EN high.

.meas tran t_edge0  when v(clk)=0.6 fall=4
.meas tran t_aen    when v(aen)=0.6 rise=1
.meas tran t_rst    when v(rst)=0.6 fall=1
.meas tran t_coarse when v(coarse)=0.6 fall=1
.meas tran t_dvalid when v(dvalid)=0.6 rise=1
.meas tran late_max max v(late) from=0 to=1.8u
.meas tran dvalid_min min v(dvalid) from=1.5u to=1.8u

.meas tran b7 find v(dout7) at=1.8u
.meas tran b6 find v(dout6) at=1.8u
.meas tran b5 find v(dout5) at=1.8u
.meas tran b4 find v(dout4) at=1.8u
.meas tran b3 find v(dout3) at=1.8u
.meas tran b2 find v(dout2) at=1.8u
.meas tran b1 find v(dout1) at=1.8u
.meas tran b0 find v(dout0) at=1.8u
.meas tran f5 find v(to5) at=1.8u
.meas tran f4 find v(to4) at=1.8u
.meas tran f3 find v(to3) at=1.8u
.meas tran f2 find v(to2) at=1.8u
.meas tran f1 find v(to1) at=1.8u
.meas tran f0 find v(to0) at=1.8u

* cycles counted from the first edge that sees EN high
.meas tran aen_cycles    param='floor((t_aen - t_edge0)/tclk + 0.5)'
.meas tran rst_cycles    param='floor((t_rst - t_edge0)/tclk + 0.5)'
.meas tran coarse_cycles param='floor((t_coarse - t_edge0)/tclk + 0.5)'
.meas tran wake_cycles   param='floor((t_dvalid - t_edge0)/tclk + 0.5)'

.meas tran dout   param='(b7>0.6)*128 + (b6>0.6)*64 + (b5>0.6)*32 + (b4>0.6)*16 + (b3>0.6)*8 + (b2>0.6)*4 + (b1>0.6)*2 + (b0>0.6)'
.meas tran toflag param='(f5>0.6)*32 + (f4>0.6)*16 + (f3>0.6)*8 + (f2>0.6)*4 + (f1>0.6)*2 + (f0>0.6)'
.meas tran late_seen   param='late_max > 0.6'
.meas tran dvalid_held param='dvalid_min > 0.6'

.tran 50p 1.8u

.control
set num_threads=1
save clk aen rst coarse dvalid late dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 to5 to4 to3 to2 to1 to0
.endc

.end
