* cmfb_start: trapped-charge CMFB start-up of one stage from railed CM_DC
* ------------------------------------------------------------------------------
* cmfb_start.sp    CMFB start-up from railed outputs and CM_DC
* ------------------------------------------------------------------------------

.param tcyc=50n tedge=50p rsrc=200

* ==============================================================================
* Supplies and references
* ==============================================================================
Vdd   vdd    0     {vdd}
.include $ROOT/benches/nitap_bias.inc
Vin   vin0   0     0.6
Rip   vin0   ip    {rsrc}
Rin   vin0   in    {rsrc}

* ==============================================================================
* Stage timing
* ==============================================================================
* Every 50 ns cycle: TT falls at 20 ns and TI at 20.3 ns, AMP and SMID are
* high from 20.6 to 30.6 ns, and TT and TI rise again at 31 ns. The input is
* VCM on both sides, so the residue is zero. COARSE is high for 16 cycles.
Vtt   tt0    0     pulse({vdd} 0 20n {tedge} {tedge} 10.95n {tcyc})
Rtt   tt0    tt    {rsrc}
Vttb  ttb0   0     pulse(0 {vdd} 20n {tedge} {tedge} 10.95n {tcyc})
Rttb  ttb0   ttb   {rsrc}
Vti   ti0    0     pulse({vdd} 0 20.3n {tedge} {tedge} 10.65n {tcyc})
Rti   ti0    ti    {rsrc}
Vtib  tib0   0     pulse(0 {vdd} 20.3n {tedge} {tedge} 10.65n {tcyc})
Rtib  tib0   tib   {rsrc}
Vamp  amp0   0     pulse(0 {vdd} 20.6n {tedge} {tedge} 10n {tcyc})
Ramp  amp0   amp   {rsrc}
Vampb ampb0  0     pulse({vdd} 0 20.6n {tedge} {tedge} 10n {tcyc})
Rampb ampb0  ampb  {rsrc}
Vmid  mid0   0     pulse(0 {vdd} 20.6n {tedge} {tedge} 10n {tcyc})
Rmid  mid0   smid  {rsrc}
Vmidb midb0  0     pulse({vdd} 0 20.6n {tedge} {tedge} 10n {tcyc})
Rmidb midb0  smidb {rsrc}
Vcrs  crs0   0     pwl(0 {vdd} 805n {vdd} {805n+tedge} 0)
Rcrs  crs0   coarse {rsrc}

* ==============================================================================
* Stage under test and its load
* ==============================================================================
* The stage's own REQ is the CMFB sense clock.
Xarr  ip in xp xn op on vtop cm refp refn tt ttb ti tib amp ampb
+     0 vdd smid smidb 0 vdd vdd 0 nitap_mdac
Xrap  xp op a b amp ampb dzp dzn cm vdd 0 nitap_ringamp
Xran  xn on c d amp ampb dzp dzn cm vdd 0 nitap_ringamp
Xcmfb op on cm refp refn tt ttb amp req coarse vtop vdd 0 nitap_cmfb
Xsd   a b c d amp vdd sd req to sdf vdd 0 nitap_slewdone
Csd   sd     0     30f
Vt2   vt20   0     0.55
Rt2   vt20   vt2   {rsrc}
Xload op on x2p x2n o2p o2n vt2 cm refp refn vdd 0 vdd 0 0 vdd
+     0 vdd 0 vdd 0 vdd vdd 0 nitap_mdac

* CM_DC starts at VDD with both outputs at VSS. At tt a start from VSS gave the
* same figure (824 ns), and with an earlier, smaller coarse step the VDD start
* was three cycles slower, so the VDD start is the one kept.
.ic v(vtop)={vdd} v(xcmfb.xc3.1)={vdd} v(xp)={vdd} v(xn)={vdd} v(op)=0 v(on)=0

.options method=gear reltol=1e-4
.save v(op) v(on) v(req)

* ==============================================================================
* Convergence
* ==============================================================================
* The output common mode is read 0.5 ns after REQ rises in every cycle, when
* the next stage would sample it. The figure is the time of the first read-out
* after the last one outside 0.6 V +/- 20 mV. A cycle without REQ counts as
* outside, and so does a last read-out outside the band.
.control
set num_threads=1
tran 20p 1250n
let cm = (v(op)+v(on))/2
let ncyc = 25
let k = 0
let lastbad = -1
let tgood = 0
let treq = 0
while k < ncyc
  let tstart = 20e-9 + k*50e-9
  let tread = tstart + 10.4e-9
  let okreq = 0
  meas tran treq when v(req)=0.5 rise=1 td=$&tstart
  if treq > tstart
    if treq < tstart + 10e-9
      let tread = treq + 0.5e-9
      let okreq = 1
    end
  end
  meas tran cmk find cm at=$&tread
  if abs(cmk - 0.6) > 0.02
    let lastbad = k
  end
  if okreq = 0
    let lastbad = k
  end
  if lastbad < k
    if tgood = 0
      let tgood = tread
    end
  else
    let tgood = 0
  end
  let k = k + 1
end
if lastbad >= ncyc - 1
  let conv = 1e9
else
  let conv = tgood*1e9
end
echo "converge_ns = $&conv"
.endc
.end
