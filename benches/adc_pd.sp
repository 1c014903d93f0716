NITAP adc_pd: power-down current with the clock running
* ------------------------------------------------------------------------------
* adc_pd.sp    whole converter held in power-down
* ------------------------------------------------------------------------------

.include $ROOT/spice/nitap_stage1.spice
.include $ROOT/spice/nitap_stage.spice
.include $ROOT/spice/nitap_flash.spice
.include $ROOT/spice/nitap_adc.spice
.include $ROOT/benches/adc_common.inc

* ==============================================================================
* Stimulus
* ==============================================================================

* CLK keeps running at 20 MHz, as it must for EN to be seen again. The
* input sits at full scale so that no switch leaks at a balanced point.
.param noise_rms = 0
vinp inp_s 0 dc 0.8
vinn inn_s 0 dc 0.4
ven  en    0 dc 0

.model nitap_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl.vvp"] delay=5p

.save i(vdda) i(vrefp) i(vrefn) i(vcm) i(vdzp) i(vdzn) v(aen) v(rst)

* ==============================================================================
* Run
* ==============================================================================

* The current is averaged over ten whole clock periods that start 500 ns
* after the control block has powered everything down.
.control
set num_threads=1
tran 0.25n 1.06u uic
meas tran ivdd  avg i(vdda)  from=0.56u to=1.06u
meas tran irefp avg i(vrefp) from=0.56u to=1.06u
meas tran irefn avg i(vrefn) from=0.56u to=1.06u
meas tran icm   avg i(vcm)   from=0.56u to=1.06u
meas tran idzp  avg i(vdzp)  from=0.56u to=1.06u
meas tran idzn  avg i(vdzn)  from=0.56u to=1.06u
meas tran aen_level max v(aen) from=0.56u to=1.06u
let i_pd_ua = 1e6*(abs(ivdd) + abs(irefp) + abs(irefn) + abs(icm) + abs(idzp) + abs(idzn))
echo "i_pd_ua = $&i_pd_ua"
.endc

.end
