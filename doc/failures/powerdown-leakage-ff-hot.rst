Power-down current at ff_hot is leakage above the limit
=======================================================

Symptom
-------

The pending list carried 303.6 uA for adc_pd at ff_hot after the keeper of
nitap_dff had gone in. With netlists rebuilt by ``make all`` the same deck
reads 3.19 uA at ff_hot and 0.090 uA at tt, so the row still misses the
2 uA limit, by a factor of 1.6 instead of 150. All figures in this note come
from the schematic, with the PDK's estimate of junction areas.

The runs behind them are listed below.

=========================================================  ========  ===========
Run                                                        Corner    i_pd_ua
=========================================================  ========  ===========
adc_pd as committed                                        tt        0.090 uA
adc_pd as committed                                        ss_cold   0.018 uA
adc_pd as committed                                        ff_hot    3.19 uA
adc_pd copy, keeper M12 and M13 of nitap_dff removed       ff_hot    303.3 uA
=========================================================  ========  ===========

The copy without the keeper reproduces the recorded figure, and its current
still rises at the end of the record (409 uA at 1.05 us), as the floating
node Z drifts. The recorded 303.6 uA most likely came from a netlist of
nitap_dff without the keeper. The Makefile then rebuilt a netlist only when
its own schematic changed, although the netlists of nitap_stgctl and
nitap_core carry copies of their children, so a stale copy could stay in
place. Every netlist is now rebuilt whenever any schematic changes. The
keeper is effective at every stage.

Cause
-----

What remains is subthreshold leakage of the devices that stay on VDDA. It is
flat from 100 ns on, so nothing drifts or charges. At 85 C on the fast
models an off sg13_lv_pmos leaks about 3.5 nA per um of width at full drain
voltage and an off sg13_lv_nmos about 1.9 nA per um. No gate sits at
mid-rail with an open path to both rails.

The split below comes from a copy of the adc_pd deck at ff_hot with a
zero-volt source in the supply of every block, averaged over the same
0.56 to 1.06 us window as the bench.

=================================================  ============  ==========
Block                                              Each stage    Converter
=================================================  ============  ==========
Stage control, nitap_stgctl (kit cells)            0.21 uA       1.24 uA
Slew-done detector, nitap_slewdone                 0.146 uA      0.88 uA
Two ring amplifiers, from VDDA                     0.062 uA      0.37 uA
Ring-amplifier headers, again through VCM          0.035 uA      0.21 uA
Two comparators, nitap_sarm                        0.037 uA      0.22 uA
CMFB, nitap_cmfb                                   0.012 uA      0.07 uA
Flash, ladder, MDACs, stage-1 clock and bootstrap                0.14 uA
References, through off ladder and DAC switches                  0.06 uA
Total                                                            3.19 uA
=================================================  ============  ==========

The device currents that follow come from one nitap_stage alone at ff_hot,
held in the same idle state, which draws 0.469 uA as a stage of the
converter does. The largest single leakers are the wide drivers that idle
with their off device across the full supply. They are the SD driver of the
slew-done detector (M74, 6u, 21 nA), the inv_4 and buf_4 drivers of TTB, TIB
and AMP in the stage control (about 19 nA each) and the ring-amplifier
header M1 (8u, 17 nA).

Each ring amplifier's header current flows through M2 into V1, which the
idle reset holds at VCM, so it leaves through the VCM source. The bench sums
the magnitudes of the VDDA and VCM currents, so these 0.21 uA are counted
twice.

Fix
---

Nothing is drawn yet. About 1.2 uA must go, which no resizing inside the
cells reaches, because the stage control alone leaks 1.24 uA and is built
from kit cells. A switched supply for the stage control, slew-done detector
and comparators of every stage is needed, with its outputs clamped to their
idle levels in power-down, so that no switch gate floats. Its header must be
narrow enough that its own leakage is a small part of the 0.39 uA a stage
that it removes.

In power-down XP, XN, VTOP and the CMFB's CS node float, since TT joins
them and every path out of them is an open switch. XP and XN are the gates
of the ring amplifiers' first inverters. Their header and footer are off, so
this costs no current, but it breaks the rule that no gate floats in
power-down.
