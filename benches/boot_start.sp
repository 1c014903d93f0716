NITAP boot_start: bootstrapped switch from a discharged boost capacitor
* ------------------------------------------------------------------------------
* boot_start.sp    input switch start-up gate drive
* ------------------------------------------------------------------------------

.options method=gear reltol=1e-4
.param tfirst=5n ttrack=20n tperiod=30n

* ==============================================================================
* Supply and inputs
* ==============================================================================

Vdd   vdd   0  {vdd}
Vlo   srclo 0  0.4
Vhi   srchi 0  0.8
Rlo   srclo inlo  50
Rhi   srchi inhi  50

* Track pulses through 200 ohm with 80 ps edges. The first off phase is
* only 5 ns, shorter than a stage-1 hold phase, so the boost cap gets the
* least precharge time it can see after enable.
Vtrk  trks  0  pulse(0 {vdd} {tfirst} 80p 80p {ttrack} {tperiod})
Vtrkb trkbs 0  pulse({vdd} 0 {tfirst} 80p 80p {ttrack} {tperiod})
Rtrk  trks  trk  200
Rtrkb trkbs trkb 200

* ==============================================================================
* Switches and stage-1 sampling load
* ==============================================================================

xlo inlo outlo trk trkb vdd 0 nitap_bootsw
xhi inhi outhi trk trkb vdd 0 nitap_bootsw
xclo outlo 0 cap_cmim w=12.6e-6 l=12.6e-6 m=1
xchi outhi 0 cap_cmim w=12.6e-6 l=12.6e-6 m=1

.ic v(xlo.boost_top)=0 v(xlo.boost_bottom)=0 v(xhi.boost_top)=0 v(xhi.boost_bottom)=0
.ic v(outlo)=0.6 v(outhi)=0.6

* ==============================================================================
* Gate drive over VDD
* ==============================================================================

* The higher of the two channel terminals is taken as the source, which
* reads low while the load is still charging.
Blo ratiolo 0 v = (v(xlo.gate) - max(v(inlo), v(outlo))) / {vdd}
Bhi ratiohi 0 v = (v(xhi.gate) - max(v(inhi), v(outhi))) / {vdd}
Bmin ratio  0 v = min(v(ratiolo), v(ratiohi))

* The window opens 1 ns after TRK rises, when the gate has been up for at
* least 0.6 ns (0.4 ns rise at ss_cold) and the load has settled, and it
* closes as TRK starts to fall.
.meas tran vgs_ratio min v(ratio) from=6n to=24.9n
.meas tran gate_peak max v(xhi.gate) from=6n to=24.9n

.control
set num_threads=1
save v(ratio) v(xhi.gate) v(ratiolo) v(ratiohi)
tran 10p 40n
.endc

.end
