* mdac_ratio: stage-1 capacitor ratio Cs/Cf of the P side
* ------------------------------------------------------------------------------
* mdac_ratio.sp    stage-1 capacitor ratio from port currents
* ------------------------------------------------------------------------------

.param rsrc=50 rctl=200

* ==============================================================================
* Supplies, references and the AC drive
* ==============================================================================
Vdd   vdd    0     {vdd}
Vrp   vrp0   0     0.8
Rrp   vrp0   vrefp {rsrc}
Vrn   vrn0   0     0.4
Rrn   vrn0   vrefn {rsrc}
Vcm   vcm0   0     0.6
Rcm   vcm0   vcm   {rsrc}
Vtop  vtop0  0     0.6
Rtop  vtop0  vtop  {rsrc}
Vx    x0     0     dc 0.6 ac 1
Rx    x0     xp    {rsrc}
Vip   ip0    0     0.6
Rip   ip0    ip    {rsrc}
Vop   op0    0     0.6
Rop   op0    op    {rsrc}
Vxn   xn0    0     0.6
Rxn   xn0    xn    {rsrc}
Vin   in0    0     0.6
Rin   in0    in    {rsrc}
Von   on0    0     0.6
Ron   on0    on    {rsrc}

* ==============================================================================
* Switch levels: amplify phase, DAC open
* ==============================================================================
* With AMP high the flip switch ties the bottom of Cf to OP, and with TT and
* TI low the top plate XP and the Cs bottom IP are reached only through their
* ports. An AC signal on XP then returns through IP (Cs) and OP (Cf), and at
* 1 MHz the ratio of the two currents is Cs/Cf. Parasitics on XP and on the
* internal Cf bottom return to ground and are not counted.
Vhi   hi0    0     {vdd}
Rhi   hi0    hi    {rctl}
Vlo   lo0    0     0
Rlo   lo0    lo    {rctl}

Xarr  ip in xp xn op on vtop vcm vrefp vrefn lo hi lo hi hi lo
+     lo hi lo hi lo hi vdd 0 nitap_mdac1

.options method=gear reltol=1e-4
.save i(Vip) i(Vop)

.control
set num_threads=1
ac lin 1 1meg 1meg
let ratio = mag(i(Vip))/mag(i(Vop))
let err = 100*(ratio - 1)
echo "ratio_err_pct = $&err"
.endc
.end
