NITAP stage1_noise: integrated noise of the stage-1 sampling network
* ------------------------------------------------------------------------------
* stage1_noise.sp    sampled noise estimate for the converter decks
* ------------------------------------------------------------------------------

* One side of the tracking network: the 50 ohm source, the bootstrapped
* switch held on, and the 240 fF array it charges (Cs and Cf in parallel,
* top plate at AC ground through the closed top-plate switch). The noise on
* the array, integrated over all frequencies, is what the sampling edge
* freezes. The switch gate is held at its boosted level by a source, which
* is what the boost capacitor gives it while tracking.

vdda  vdd    0 {vdd}
vin   in_s   0 dc 0.6 ac 1
rin   in_s   in 50
vtrk  trk    0 {vdd}
vtrkb trkb   0 0
xboot in out trk trkb vdd 0 nitap_bootsw
xcs   out 0 cap_cmim w=8.87e-6 l=8.87e-6 m=1
xcf   out 0 cap_cmim w=8.87e-6 l=8.87e-6 m=1

.control
set num_threads=1
op
noise v(out) vin dec 50 1e3 1e12
setplot noise2
let vn_side = onoise_total
* Both sides sample, and the ring amplifier's own noise during
* amplification is taken as equal to the sampled kT/C, the usual estimate
* for a flip-around stage with a feedback factor near one half.
let vn_diff_sq = 2 * vn_side^2 * 2
let vn_diff_rms_uv = 1e6*sqrt(vn_diff_sq)
let vn_side_rms_uv = 1e6*sqrt(vn_diff_sq/2)
let vn_sampled_uv = 1e6*vn_side
echo "noise_side_sampled_uv = $&vn_sampled_uv"
echo "noise_diff_rms_uv = $&vn_diff_rms_uv"
echo "noise_source_rms_uv = $&vn_side_rms_uv"
.endc

.end
