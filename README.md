# NITAP

NITAP is an 8-bit, 20 MS/s pipelined ADC hard macro in IHP SG13G2 for the
burst-mode monitor channel of an optical-link transceiver. It converts a
0.8 V peak-to-peak differential input around 0.6 V on sg13_lv devices at
1.2 V. It is meant to power down between bursts and wake to a valid code
within 1.5 us.

Six 1.5-bit flip-around stages and a 2-bit flash form the pipeline. Each
stage amplifies its residue with two single-ended three-inverter ring
amplifiers. A slew-done detector decodes the ring amplifiers' inner nodes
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
| nitap_slewdone | xschem leaf | AB'CD' detector on output-device replicas, qualified gated latch, timeout, t_d2 |
| nitap_sarm | xschem leaf | StrongARM comparator with threshold pair and SR latch |
| nitap_ladder | xschem leaf | rsil reference ladder with decoupled taps |
| nitap_stgctl, nitap_dff | xschem leaf | Compact stage sequencing, handshake and output register in sg13_lv transistors |
| nitap_core | xschem leaf | Core of stages 2 to 6 |
| nitap_stage1, nitap_stage, nitap_flash, nitap_adc | spice/ | Upper levels |
| nitap_ctrl | rtl/ | Wake, flush, code correction, co-simulated through d_cosim |

## 2. Results

Every transistor figure below comes from the schematic, with estimated wire loads and
the PDK's estimate of junction areas, run by `signoff sim signoff/nitap.toml
BENCH --corner tt,ss_cold,ff_hot`. No figure comes from the model or from an
extracted layout yet, because neither exists. A row marked pending is on
signoff/pending. The adc_fs4 figures come from the clean-clone CI run of
`signoff run signoff/nitap.toml` at tt.

| Row | Limit | tt | ss_cold | ff_hot | Status | Run | Source |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sndr_fs4_64 (adc_fs4) | at least 44 dB | 26.1 dB (SFDR 32.4 dB, ENOB 4.05) |  |  | pending | CI `signoff run`, tt | schematic |
| power_20msps (adc_fs4) | at most 1.5 mW | 0.333 mW |  |  | met | CI `signoff run`, tt | schematic |
| sndr_burst_32 (adc_burst) | at least 41 dB | not finished | not finished | not finished | pending, cut off in CI | CI `signoff run`, cut off at 30 min | schematic |
| timeouts_burst_32 (adc_burst) | at most 0 | not finished | not finished | not finished | pending, cut off in CI | CI `signoff run`, cut off at 30 min | schematic |
| wake_us (adc_burst) | at most 1.5 us | not finished | not finished | not finished | pending, cut off in CI | CI `signoff run`, cut off at 30 min | schematic |
| i_powerdown (adc_pd) | at most 2 uA | 0.090 uA | 0.018 uA | 3.19 uA | pending | `signoff sim`, three corners | schematic |
| ringamp_settle (ringamp_step) | at most 2 mV | 3.11 mV | 36.5 mV | 0.64 mV | pending | `signoff sim`, three corners | schematic |
| ringamp_ring (ringamp_step) | at most 1 mV | 0.133 mV | 0.086 mV | 0.029 mV | met | `signoff sim`, three corners | schematic |
| cmfb_converge (cmfb_start) | at most 1000 ns | 823.8 ns | never | 823.3 ns | pending | `signoff sim`, three corners | schematic |
| boot_start (boot_start) | at least 0.85 | 0.921 | 0.924 | 0.913 | met | `signoff sim`, three corners | schematic |
| cmp_offset (cmp_offset, 30 seeds, mean +/- 3 sigma) | +/-40 mV | -19.8 to 31.2 mV | -22.1 to 28.5 mV | -19.4 to 33.7 mV | met | `signoff sim`, three corners | schematic |
| mdac_ratio (mdac_ratio, 30 seeds, mean +/- 3 sigma) | +/-0.6 % | -0.398 to 0.363 % | -0.395 to 0.365 % | -0.398 to 0.363 % | met | `signoff sim`, three corners | schematic |
| early_quantization, own row (ringamp_step) | at most 30 mV | 31.2 mV | 48.4 mV | 37.0 mV | pending | `signoff sim`, three corners | schematic |
| aperture_stage1, own row (ringamp_step) | at most 20 mV | 1.01 mV | 1.24 mV | 0.83 mV | met | `signoff sim`, three corners | schematic |
| ctrl_bench_failures (ctrl_tb, Icarus) | 0 | 0 |  |  | met | `signoff sim`, Icarus | RTL |
| ctrl_reset_unknowns (ctrl_reset, Icarus) | 0 | 0 |  |  | met | `signoff sim`, Icarus | RTL |
| model rows, model agreement, control flow |  | not built |  |  | pending | none | none |

The noise of the sampling network and ring amplifiers is added to the
whole-converter decks as a seeded trrandom source at the input. Its size is
an estimate, because transient simulation in ngspice is noiseless.

## 3. Simulation time

The converter has about 2,500 PSP transistors, and simulation time decides
what CI can run. The table below gives the runs at tt that finished or were
stopped, from ngspice's own resource report or the process's CPU time on
this machine, one thread a run.

| Run | Simulated | CPU | Note |
|---|---|---|---|
| Scratch pilot of the converter, 300 ns and 510 ns runs compared | 4 conversions | 424 s, 106 s a conversion | before KLU and the 0.5 ns step limit, trapezoidal, reltol 1e-3 |
| adc_fs4, one 16-sample segment | 310 ns pre-roll and 21 conversions | over 96 min, stopped at its 100-minute limit | about 4.5 min a conversion |
| adc_fs4, eight 8-sample segments side by side | 0.95 us, 19 conversions a segment | about 82 min a segment | about 4.3 min a conversion; every segment then failed at its last step on a fault of the deck, since corrected |
| Whole CI sign-off run, adc_fs4 beside the block benches | eight segments of 0.957 us and every block bench at three corners | 5,396 s of wall time for the spec group | adc_fs4 set the length |
| adc_burst | wake and 32-sample record | over 92 min, stopped | not finished |
| ringamp_step | 3 copies of stages 1 and 2, 100 ns | about 2 min | 1,240 timepoints for one copy |

A timepoint takes about 4.3 Newton iterations and an iteration about 15 ms,
almost all of it in the PSP model's evaluation. KLU saved about 12%. The
adc_pilot deck at ss_cold did not finish inside this work and has no figure
yet.

adc_fs4 is therefore run as eight 8-sample segments side by side
(scripts/adc_segments.py). Each segment starts with every CM_DC at its
converged level, takes four warm-up conversions, and shifts the input sine
by 8 samples, so the eight records join into one coherent 64-sample record.
adc_burst has to run its wake and its record in one piece and is capped in
CI, so its rows stay pending until the converter is smaller.

## 4. Use

The project needs these tools on the PATH: ngspice, xschem, iverilog, make,
python3 and `signoff`, the sign-off command of this machine, with the IHP
SG13G2 PDK under PDK_ROOT. The signoff command's last line is its verdict,
and only SIGNOFF PASS is signed off.

The typical whole-converter bench, which prints SNDR and writes the spectrum
plot to build/adc_fs4_spectrum.png, keeps eight cores busy for more than an
hour:

    make adc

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
| scripts | FFT, segmented record and control-timing measurements |
| signoff | Locked limits, configuration and the pending list |
| tests | Tests of the scripts, tests/cases |
| doc | Design review table and design failure notes |
