# NITAP

NITAP is an 8-bit, 20 MS/s pipelined ADC hard macro in IHP SG13G2 for the
burst-mode monitor channel of an optical-link transceiver. It converts a
0.8 V peak-to-peak differential input around 0.6 V on sg13_lv devices at
1.2 V, powers down between bursts and wakes to a valid code within 1.5 us.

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
| nitap_mdac1, nitap_mdac | xschem leaf | Flip-around arrays of cap_cmim with their switches |
| nitap_ringamp | xschem leaf | Single-ended three-inverter ring amplifier |
| nitap_cmfb | xschem leaf | Trapped-charge CMFB on the top-plate reset node CM_DC |
| nitap_slewdone | xschem leaf | AB'CD' detector, gated latch, timeout, t_d2 |
| nitap_sarm | xschem leaf | StrongARM comparator with threshold pair and SR latch |
| nitap_ladder | xschem leaf | rsil reference ladder with decoupled taps |
| nitap_stgctl, nitap_dff | xschem leaf | Stage sequencing, handshake and output register |
| nitap_core | xschem leaf | Core of stages 2 to 6 |
| nitap_stage1, nitap_stage, nitap_flash, nitap_adc | spice/ | Upper levels |
| nitap_ctrl | rtl/ | Wake, flush, code correction, co-simulated through d_cosim |

## 2. Results

Figures come from `signoff run signoff/nitap.toml` or `signoff sim` on the
schematic (estimated wire loads, junction areas from the PDK's estimate).
No figure yet comes from the model or an extracted layout.

RESULTS_TABLE

The noise of the sampling network and ring amplifiers is added to the
whole-converter decks as a seeded trrandom source at the input. Its size is
an estimate, because transient simulation in ngspice is noiseless.

## 3. Simulation time

BENCHMARK_TABLE

## 4. Use

The project needs these tools on the PATH: ngspice, xschem, iverilog, make,
python3 and `signoff`, the sign-off command of this machine, with the IHP
SG13G2 PDK under PDK_ROOT. The signoff command's last line is its verdict,
and only SIGNOFF PASS is signed off.

The typical whole-converter bench, which prints SNDR and writes the spectrum
plot:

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
| scripts | FFT and control-timing measurements |
| signoff | Locked limits, configuration and the pending list |
| tests | Tests of the scripts, tests/cases |
| doc | Design review table and design failure notes |
