# NITAP

NITAP is an 8-bit, 20 MS/s pipelined ADC hard macro in IHP SG13G2 for the
burst-mode monitor channel of an optical-link transceiver. It converts a
0.8 V peak-to-peak differential input around 0.6 V on sg13_lv devices at
1.2 V. It is meant to power down between bursts and wake to a valid code
within 1.5 us.

Six 1.5-bit flip-around stages and a 2-bit flash form the pipeline. Each
stage amplifies its residue with two single-ended three-stage ring
amplifiers, whose output devices stay in weak inversion at balance (a soft
dead zone), so the residue keeps converging after the slew. A slew-done detector decodes the ring amplifiers' inner nodes
(AB'CD') into a gated latch, and that event clocks the next stage's
comparators at once (early quantization) while the stage settles for a
further t_d2. A timeout built from the same device types ends amplification
when the detector stays silent, and the DMODE pin replaces the detector by a
fixed delay. Only the falling edge of CLK enters the analog path, as stage
1's sample request. Every later event is self-timed by a request and
acknowledge handshake between neighbouring stage control units.

## 1. Block diagram

The converter is built from the blocks below, leaf cells in xschem and the
upper levels in hand-written SPICE.

```
            CLK (falling edge)           DMODE, VDZP/VDZN, VREFP/VREFN/VCM
                 |                                      |
 VINP/VINN -> [bootsw] -> [stage 1] -> [stage 2] -> ... [stage 6] -> [flash]
                          |  mdac1     |  nitap_core                 3 x sarm
                          |  2 ringamp |  (mdac, 2 ringamp,          |
                          |  cmfb      |   cmfb, slewdone)           | ACK, EOC
                          |  slewdone  |  2 sarm, stgctl             |
                          |  2 sarm    |                             |
                          |  stgctl    |                             |
                          +---- decisions and flags, registered on each stage's REQ
                                                 |
                                 nitap_ctrl (SystemVerilog, falling CLK edge)
                                 DOUT[7:0] DVALID TOFLAG[5:0] LATE
                                 AEN RST COARSE back to the macro
```

| Cell | Level | Contents |
|---|---|---|
| nitap_bootsw | xschem leaf | Bootstrapped input switch, one side |
| nitap_mdac1, nitap_mdac | xschem leaf | Flip-around arrays of cap_cmim with their switches; nitap_mdac adds the common-mode capacitors of stages 2 to 6 |
| nitap_ringamp | xschem leaf | Single-ended three-stage ring amplifier, soft dead zone through mirrored output bias |
| nitap_cmfb | xschem leaf | Trapped-charge CMFB on the top-plate reset node CM_DC, linear common-mode sense |
| nitap_slewdone | xschem leaf | AB'CD' detector on output-device replicas, qualified gated latch armed after t_d1, timeout, t_d2 |
| nitap_sddly | xschem leaf | The detector's delay cell: an inverter with a long pull-down, its capacitor outside, used by all four delay lines |
| nitap_sarm | xschem leaf | StrongARM comparator with threshold pair and SR latch |
| nitap_fcmp | xschem leaf | The flash's StrongARM comparator, small input pairs for low kickback |
| nitap_ladder | xschem leaf | rsil reference ladder with decoupled taps |
| nitap_stgctl, nitap_dff | xschem leaf | Compact stage sequencing, handshake and output register in sg13_lv transistors |
| nitap_core | xschem leaf | Core of stages 2 to 6 |
| nitap_stage1, nitap_stage, nitap_flash, nitap_adc | spice/ | Upper levels |
| nitap_ctrl | rtl/ | Wake, flush, code correction, co-simulated through d_cosim |

## 2. Results

Every transistor figure below comes from the schematic, with estimated
wire loads and the PDK's estimate of junction areas. No figure comes from
the model or from an extracted layout yet, because neither exists. The
figures marked CI come from the clean-clone run of .ci/run (`signoff run
signoff/nitap.toml`) on the circuit as committed. A row marked pending is on signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Status | Run | Source |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sndr_fs4_64 (adc_fs4) | at least 44 dB | 43.95 dB, missed (26.1 dB on the first build) |  |  | pending, missed | CI `signoff run` of the mended detector flag: 15 cycles in 64 samples, eight 8-sample segments on KLU with a 0.25 ns step; cause read from its stage waveforms with `make residues` (see below) | schematic |
| power_20msps (adc_fs4) | at most 1.5 mW | 0.363 mW |  |  | met | same CI run | schematic |
| sndr_burst_32 (adc_burst) | at least 41 dB | stopped in the solver at 431.8 ns | missed: the stage 2 to 6 cell ends 130 mV from its ideal residue at its request in ringamp_step; the bench was cut off | stopped in the solver at 370.5 ns | pending, missed at ss_cold | CI `signoff run` of the mended detector flag, 10-minute limit; ringamp_step in the same run | schematic |
| timeouts_burst_32 (adc_burst) | at most 0 | stopped in the solver at 431.8 ns | cut off | stopped in the solver at 370.5 ns | pending | CI `signoff run` of the mended detector flag, 10-minute limit | schematic |
| wake_us (adc_burst) | at most 1.5 us | missed: the CMFB never converges (cmfb_start); the bench stopped in the solver at 431.8 ns | missed: the CMFB never converges, and a chain of about 53 ns raises LATE; the bench was cut off | missed: the CMFB never converges; the bench stopped in the solver at 370.5 ns | pending, missed | CI `signoff run` of the mended detector flag, 10-minute limit; cmfb_start and ringamp_step in the same run | schematic |
| i_powerdown (adc_pd) | at most 2 uA | 0.094 uA | 0.026 uA | 2.64 uA | pending | CI `signoff run`, three corners | schematic |
| ringamp_settle (ringamp_step) | at most 2 mV | 1.83 mV | 7.03 mV | 3.33 mV | pending | CI `signoff run`, three corners | schematic |
| ringamp_ring (ringamp_step) | at most 1 mV | 0.0001 mV | 0.213 mV | 0.0001 mV | met | CI `signoff run`, three corners | schematic |
| cmfb_converge (cmfb_start) | at most 1000 ns | never | never | never | pending | CI `signoff run`, three corners | schematic |
| boot_start (boot_start) | at least 0.85 | 0.921 | 0.924 | 0.913 | met | `signoff sim` on the first build, cell unchanged | schematic |
| cmp_offset (cmp_offset, 30 seeds, mean +/- 3 sigma) | +/-40 mV | -19.8 to 31.2 mV | -22.1 to 28.5 mV | -19.4 to 33.7 mV | met | `signoff sim` on the first build, cell unchanged | schematic |
| mdac_ratio (mdac_ratio, 30 seeds, mean +/- 3 sigma) | +/-0.6 % | -0.398 to 0.363 % | -0.395 to 0.365 % | -0.398 to 0.363 % | met | `signoff sim` on the first build, cell unchanged | schematic |
| early_quantization, own row (ringamp_step) | at most 30 mV | 5.72 mV | 74.1 mV | 8.07 mV | pending | CI `signoff run`, three corners | schematic |
| aperture_stage1, own row (ringamp_step) | at most 20 mV | 6.52 mV | 10.6 mV | 4.51 mV | met | CI `signoff run`, three corners | schematic |
| dmode_valid_codes, own row (adc_dmode, DMODE low) | at least 1 | 2 |  |  | met (0 before the detector's flag was mended) | CI `signoff run` of the mended detector flag (the same in `signoff sim` at tt) | schematic |
| dmode_late_events, own row (adc_dmode, DMODE low) | at most 0 | 0 |  |  | met (1 before the mend) | same CI run | schematic |
| ctrl_bench_failures (ctrl_tb, Icarus) | 0 | 0 |  |  | met | `signoff sim`, Icarus | RTL |
| ctrl_reset_unknowns (ctrl_reset, Icarus) | 0 | 0 |  |  | met | `signoff sim`, Icarus | RTL |
| model rows, model agreement, control flow |  | not built |  |  | pending | none | none |

The clean-clone CI run of the mended detector flag gave 43.95 dB (SFDR
50.7 dB, ENOB 7.01) and 0.363 mW for a 64-sample record of 15 cycles
(4.6875 MHz) at -1 dBFS, run as eight 8-sample segments on KLU with a
0.25 ns largest step. Every stage requested 88 times, with no timeout, no
LATE, a chain of at most 33.4 ns, and every stage's common mode within
17.5 mV of VCM at slew-done and 16.2 mV at the request. sndr_fs4_64 is
missed at tt. `make residues` read the same run's stage waveforms (every
stage's output at its request, the decisions that fit each next residue,
and the flash's decision as the rest of the code):

| Figure | Stage 2 | Stage 3 | Stage 4 | Stage 5 | Stage 6 |
| --- | --- | --- | --- | --- | --- |
| Residue error at the request, worst | 5.70 mV | 7.31 mV | 6.73 mV | 6.81 mV | 6.70 mV |
| Residue error at the request, rms | 2.48 mV | 3.14 mV | 2.33 mV | 2.25 mV | 2.93 mV |
| SNDR with ideal stages after this one | 46.47 dB | 45.43 dB | 44.66 dB | 44.21 dB | 44.21 dB |

With ideal stages after stage 1 the record gives 47.51 dB, so the stage 2
to 6 residue error at the request takes most of the loss. The flash read 1
of its 64 decisions wrong, a stage-6 residue of 0.227 V read below its
+0.2 V threshold, and costs 0.25 dB (44.21 dB with an ideal flash).

The 44.65 dB (SFDR 50.4 dB) given in the design review came from CI's
adc_fs4 run of the circuit with the longer arming delay, at the same
frequency, as four 16-sample segments on the Sparse solver with a 0.5 ns
largest step. Its segments ran to their end after the bench's 115
minutes, so signoff recorded no figure; the figure was computed from the
segment records with scripts/adc_segments.py, scripts/stage_stats.py and
scripts/fft.py. The fixture is now on KLU with a 0.25 ns step (failure
note "Whole-converter run stopped by the solver"). The flash repair behind
the earlier 44.06 dB is described in the failure note "Flash thresholds
moved by its own kickback".

ringamp_step also prints the figures of the stage 2 to 6 cell (stage 2
acknowledging stage 1 and loaded by stage 3), which no locked row holds.
They are given below from the same runs.

| Figure | Target | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| settle2_mv, stage-2 residue at its request against the ideal | 2 mV | 3.77 mV | 130 mV | 9.84 mV |
| early_q2_mv, stage-2 residue at its slew-done | 30 mV | 13.5 mV | 179 mV | 29.4 mV |
| cm_sd_mv, worst output common mode at slew-done, CM_DC untrimmed | 20 mV | 11.6 mV | 42.0 mV | 40.1 mV |
| cm_req_mv, worst output common mode at the request, CM_DC untrimmed | 20 mV | 6.40 mV | 19.5 mV | 28.8 mV |
| stage1_ns, CLK fall to stage-1 request | 9.0 ns at ss_cold | 6.26 ns | 9.25 ns | 5.14 ns |
| stage2_ns, stage-1 request to stage-2 request | 6.5 ns at ss_cold | 5.75 ns | 8.72 ns | 4.85 ns |
| timeouts over nine inputs, both stages | 0 | 0 | 0 | 0 |

The noise of the sampling network and ring amplifiers is added to the
whole-converter decks as a seeded trrandom source at the input. Its size is
an estimate, because transient simulation in ngspice is noiseless.

## 3. Simulation time

Simulation time decides what CI can run. The benchmark below comes from
the pilot, `make pilot CORNER=tt`, which stops after the 310 ns pre-roll,
reports ngspice's resource use, runs four conversions and reports again
(scripts/pilot_cost.py). Each run uses one thread, beside five to seven
other runs on this machine's eight cores. The two later rows use gear
integration at reltol 1e-3 with the clock born digital.

| Circuit | Corner | Devices | Time points a conversion | Iterations a conversion | CPU a conversion | Pre-roll CPU |
| --- | --- | --- | --- | --- | --- | --- |
| First build, gear at reltol 1e-4 (earlier measurement) | tt | 2,527 | about 3,100 | about 10,500 | about 258 s | about two conversions |
| Common mode and handshake repaired, first-build ring amplifier | tt | 2,235 | 1,893 | 7,369 | 177 s | 78 s |
| Before the flash repair | tt | 2,373 | 2,131 | 8,125 | 195 s | 83 s |
| Flash repair, flash still clocked by slew-done | tt | 2,373 | 2,080 | 7,954 | 208 s | 108 s |
| Flash repair, beside a whole CI run | ss_cold | 2,373 | 2,061 | 8,151 | 276 s | 134 s |
| Longer arming delay, KLU, 0.5 ns step | tt | 2,373 | 2,283 | 8,815 | 246 s | 101 s |
| Longer arming delay, Sparse, 0.5 ns step | tt | 2,373 | 2,291 | 8,803 | 369 s | 157 s |
| As committed: longer arming delay, KLU, 0.25 ns step, beside a whole CI run | tt | 2,373 | 2,309 | 8,827 | 288 s | 166 s |
| Plan's budget | tt | 1,600 | 1,100 | | 60 s | one conversion |

The two latest rows each ran beside four adc_fs4 segments and one or two
other runs. Sparse, tried because a KLU run stopped in the solver (failure
note "Whole-converter run stopped by the solver"), takes half again as much
CPU as KLU at the same time points, so the decks now use KLU with a 0.25 ns
step.
The budget is not met. The pre-roll already costs less than one
conversion, because every whole-converter deck starts with the control
outputs driven high (so RST holds every stage idle) and CM_DC at its
converged value. The ss_cold pilot of the flash repair gave its
codes with one request a conversion in every stage and no timeout; its
common mode was 51.6 mV off at slew-done and 31.5 mV at the request
(stage 6 and stage 5), which belongs to the corners. The first build's pilot at ff_hot, with the clock born digital
and gear at reltol 1e-3, took 991 s for 510 ns and ran clean.

adc_fs4 is run by scripts/adc_segments.py as eight 8-sample segments on
half the cores. Each segment starts with every CM_DC at its start value,
takes one warm-up conversion, and shifts the input sine by 8 samples, so
the eight records join into one coherent 64-sample record. The script also
prints every stage's worst common-mode error at its slew-done and request
and the count of its requests and timeouts (scripts/stage_stats.py).
adc_burst still runs its wake and its record in one piece. In CI it stops
with "Timestep too small" in the railed wake at tt and ff_hot and is cut
off at ss_cold, so its rows stay pending. adc_dmode runs the converter at
tt with DMODE held low to 590 ns, about 900 s of CPU.

## 4. Use

The project needs these tools on the PATH: ngspice, xschem, iverilog, make,
python3 and `signoff`, the sign-off command of this machine, with the IHP
SG13G2 PDK under PDK_ROOT. The signoff command's last line is its verdict,
and only SIGNOFF PASS is signed off.

The typical whole-converter bench, which prints SNDR and writes the spectrum
plot to build/adc_fs4_spectrum.png, keeps half the cores busy for more than
an hour:

    make adc

Design studies that judge no row run through benches/studies.toml, one
corner at a time: `make pilot`, `make sweep` (stage-1 residue over the
input range), `make noise` (stage-1 noise estimate) and `make flash`
(flash decisions against stage 6's settled residue), with
`CORNER=ss_cold` or `CORNER=ff_hot` where needed. `make residues` reads an
adc_fs4 record already run (RECORD= names its folder) and prints every
stage's residue error at its request, the flash decisions that differ
from an ideal flash, and the SNDR with ideal stages after each stage.

The tests:

    make test

`.ci/run` does both set-ups on a fresh machine, runs the tests and
`signoff run` on every configuration in signoff/, and prints
signoff/pending, the list of rows, cells and faults that are not met or not
built yet.

## 5. Folders

| Folder | Contents |
|---|---|
| xschem | Leaf schematics, symbols and the project's xschemrc |
| spice | Upper levels |
| rtl | nitap_ctrl |
| benches | ngspice decks, one for each row |
| scripts | FFT, segmented record, stage residues and control-timing measurements |
| signoff | Locked limits, configuration and the pending list |
| tests | Tests of the scripts, tests/cases |
| doc | Design review table and design failure notes |
