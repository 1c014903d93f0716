Fixed-delay mode never gave a valid code
========================================

Symptom
-------

The whole converter (schematic, tt) with DMODE held low from power-up
converted on the fixed delay, every stage requesting once a conversion with
no timeout and the chain ending 28.8 ns after the CLK fall. But every stage
register held its flags SDF and TO low, so nitap_ctrl raised LATE at its
first capture edge after the warm-up, flushed and started again, and
DVALID never rose.
``signoff sim signoff/nitap.toml adc_dmode --corner tt`` on that circuit
read valid_codes 0 and late_events 1, with four requests in every stage
before the flush.

No earlier bench could see it. Every whole-converter deck held DMODE high
through the shared fixture, ringamp_step and cmfb_start run the detector
only, and ctrl_tb never presents the end-of-chain flag with every stage's
flags low.

Cause
-----

nitap_slewdone made its register flag SDF as SDN AND DMODE, so with DMODE
low SDF stayed low. The fixed delay sets the slew-done latch SDN before the
timeout line, which starts from the same FIXD tap, has ended, and TOSET
cannot rise once SDN is high, so TO stayed low too. nitap_ctrl calls a
chain done only when every stage shows slew-done or timeout.

Fix
---

SDF follows SDN through two inverters in both modes, so a stage that ends
on the fixed delay counts as done. With DMODE high SDN is set only by the
armed detector, so the flags are as before. The load on SDN is the same
two gates as before (0.5u PMOS, 0.6u NMOS). adc_dmode and its two rows,
dmode_valid_codes and dmode_late_events, stay in the configuration.

``signoff sim signoff/nitap.toml adc_dmode --corner tt`` on the mended
circuit read valid_codes 2 (both capture edges after the warm-up) and
late_events 0, six requests and no timeout in every stage, a 28.8 ns
chain, and every stage's common mode within 12.2 mV of VCM at slew-done and
10.6 mV at its request. The run took 14,495 time points and 907 s of CPU
for 590 ns.
