* ------------------------------------------------------------------------------
* adc_common.inc    converter test fixture shared by the whole-converter decks
* ------------------------------------------------------------------------------

* KLU, at gear and reltol 1e-3. Every whole-converter deck runs its tran
* with a 0.25 ns step, which is also the largest step: with 0.5 ns one
* adc_fs4 segment at tt stopped with "Timestep too small" as stage 6 raised
* its request, and the same deck with a 0.25 ns largest step ran past that
* point. Sparse also ran past it and through all four segments, but took
* half again as much CPU and overran adc_fs4's time in CI (failure note
* "Whole-converter run stopped by the solver"). Gear at reltol 1e-3 gave the
* same codes and stage-1 residues within 2 mV as reltol 1e-4 in a
* 4-conversion pilot, at less than half the time points.
.option klu method=gear reltol=1e-3

* ==============================================================================
* Supplies, references and bias
* ==============================================================================

vdda   vdd    0 {vdd}
vddd   vddd   0 {vddd}

.include $ROOT/benches/nitap_bias.inc

* ==============================================================================
* Clock, input and mode pins
* ==============================================================================

* CLK falls at 60 ns + k * 50 ns, the sampling instants. The clock is born
* digital and reaches the control block as an event, so no analog crossing
* feeds d_cosim at the edge: a step that ngspice rejects after such a
* crossing sends the Icarus shim back in time, which it cannot do. The
* macro's CLK pin gets the same clock through a driver with real edges.
vclkctl clkctl 0 0
aclk   clkctl d_clk clockgen
.model clockgen d_osc(cntl_array=[-1 1] freq_array=[20e6 20e6] duty_cycle=0.5
+                     init_phase=288 rise_delay=1p fall_delay=1p)
aclkdrv [d_clk] [clk_s] to_analog
rclk   clk_s  clk  50
vdmode dmode_s 0 {vdd}
rdmode dmode_s dmode 1k

* The input source has 50 ohm a side. vnoisep/vnoisen carry the
* sampling-network and ring-amplifier noise estimate, which transient
* simulation does not produce by itself.
rinp   inp_n  inp  50
rinn   inn_n  inn  50
vnoisep inp_n inp_s dc 0 trrandom(2 50n 0 {noise_rms} 0)
vnoisen inn_n inn_s dc 0 trrandom(2 50n 0 {noise_rms} 0)

* ==============================================================================
* Converter
* ==============================================================================

xadc inp inn refp refn cm dzp dzn clk dmode aen rst coarse
+    qh1 ql1 qto1 qsd1 qh2 ql2 qto2 qsd2 qh3 ql3 qto3 qsd3
+    qh4 ql4 qto4 qsd4 qh5 ql5 qto5 qsd5 qh6 ql6 qto6 qsd6
+    ft0 ft1 ft2 eoc idle1 idle2 idle3 idle4 idle5 idle6 vdd 0 nitap_adc

* ==============================================================================
* Control block, co-simulated
* ==============================================================================

* The bridges switch in 5 ps, so they add no delay of their own. The
* analog-bound outputs go through the drive resistance of a logic output.
* Before the control block's first clock edge its outputs are unknown, and
* the bridge drives them high, so RST holds every stage idle. At mid-rail
* the whole macro thrashes for 60 ns and costs several minutes of CPU.
atologic [en qh6 qh5 qh4 qh3 qh2 qh1 ql6 ql5 ql4 ql3 ql2 ql1
+        qto6 qto5 qto4 qto3 qto2 qto1 qsd6 qsd5 qsd4 qsd3 qsd2 qsd1
+        idle6 idle5 idle4 idle3 idle2 idle1 ft2 ft1 ft0 eoc]
+       [d_en d_h6 d_h5 d_h4 d_h3 d_h2 d_h1 d_l6 d_l5 d_l4 d_l3 d_l2 d_l1
+        d_to6 d_to5 d_to4 d_to3 d_to2 d_to1 d_sd6 d_sd5 d_sd4 d_sd3 d_sd2 d_sd1
+        d_idle6 d_idle5 d_idle4 d_idle3 d_idle2 d_idle1 d_ft2 d_ft1 d_ft0 d_eoc] to_logic
actrl  [d_clk d_en d_h6 d_h5 d_h4 d_h3 d_h2 d_h1 d_l6 d_l5 d_l4 d_l3 d_l2 d_l1
+       d_to6 d_to5 d_to4 d_to3 d_to2 d_to1 d_sd6 d_sd5 d_sd4 d_sd3 d_sd2 d_sd1
+       d_idle6 d_idle5 d_idle4 d_idle3 d_idle2 d_idle1 d_ft2 d_ft1 d_ft0 d_eoc]
+      [d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+       d_dvalid d_late d_tof5 d_tof4 d_tof3 d_tof2 d_tof1 d_tof0
+       d_aen d_rst d_coarse] nitap_ctrl
atoanalog [d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+        d_dvalid d_late d_tof5 d_tof4 d_tof3 d_tof2 d_tof1 d_tof0
+        d_aen d_rst d_coarse]
+       [dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+        dvalid late tof5 tof4 tof3 tof2 tof1 tof0
+        aen_d rst_d coarse_d] to_analog
.model to_logic  adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=5p fall_delay=5p)
.model to_analog dac_bridge(out_low=0 out_high={vddd} out_undef={vddd} t_rise=50p t_fall=50p)
raen    aen_d    aen    500
rrst    rst_d    rst    500
rcoarse coarse_d coarse 500

* ==============================================================================
* Record helpers
* ==============================================================================

bcode code 0 v = (v(dout7)>0.6)*128 + (v(dout6)>0.6)*64 + (v(dout5)>0.6)*32
+                + (v(dout4)>0.6)*16 + (v(dout3)>0.6)*8 + (v(dout2)>0.6)*4
+                + (v(dout1)>0.6)*2 + (v(dout0)>0.6)
