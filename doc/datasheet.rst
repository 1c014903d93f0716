===============
NITAP datasheet
===============

1. Description
==============

NITAP is an 8-bit, 20 MS/s pipelined ADC macro in IHP SG13G2 on sg13_lv
devices at 1.2 V (1.08 to 1.32 V). It converts a 0.8 V peak-to-peak
differential input around 0.6 V, powers down between bursts and wakes to a
valid code within 1.5 us. The slow corner (ss, 1.08 V, -20 C) and the wake
are not met yet; the results table in section 2 of the README lists what
is open.

Six 1.5-bit flip-around stages are followed by a 2-bit flash. Stage 1 samples
on 120 fF a side for each of Cs and Cf through bootstrapped switches, and
stages 2 to 6 are one core at half that size. Every stage amplifies with two
single-ended three-inverter ring amplifiers, one a side, and a trapped-charge
CMFB sets the top-plate reset level (CM_DC) of both.

The falling edge of CLK is stage 1's sample request and the only clock edge
in the analog path. From then on each stage is self-timed. A stage
amplifies, its slew-done detector sees both ring amplifiers enter their dead
zones (A and C high, B and D low), and that event clocks the next stage's
comparators at once. The stage settles for a further t_d2, sends its sample
request, and returns to track when the next stage acknowledges. The flash
acknowledges stage 6 once its three latches have resolved and then sets the
end-of-chain flag.

A timeout from the start of amplification, built from the same device types
as the ring amplifier, forces slew-done when the detector stays silent and
skips t_d2. DMODE low replaces the detector with a fixed delay. A stage
that ends amplification on the fixed delay reports done, as on slew-done,
and never sets its timeout flag.

2. Ports
========

The macro's ports are listed below.

=============  =========  ====================================================
Port           Direction  Function
=============  =========  ====================================================
VDDA, VSSA     supply     Analog supply, 1.2 V
VDDD, VSSD     supply     Control logic supply, 1.2 V
VINP, VINN     input      Analog input, 0.8 V p-p differential, 0.6 V common mode
VREFP, VREFN   input      0.8 V and 0.4 V references
VCM            input      0.6 V, DAC midpoint and output reset level
VDZP, VDZN     input      Dead-zone bias, VDDA/2 - dz and VDDA/2 + dz, each
                          through 1 kohm with 1 pF to VSSA
CLK            input      Master clock, 20 MHz, falling edge samples
EN             input      Enable, low powers every analog block down
DMODE          input      1 uses the slew-done detector, 0 the fixed delay
DOUT[7:0]      output     Corrected code, straight binary
DVALID         output     Code is valid
TOFLAG[5:0]    output     Registered timeout flag of each stage
LATE           output     A chain was not done at the capture edge
=============  =========  ====================================================

The dead-zone half width is dz = 0.2 + 1.375 x + 2.43 x^2 in volts, with
x = VDDA - 1.2 V, that is 0.07, 0.2 and 0.40 V at 1.08, 1.2 and 1.32 V.
Each pin is driven through 1 kohm with 1 pF to VSSA. This bias sets the
weak-inversion current of the ring amplifiers' output devices at balance,
which the slew-done detector needs to see the dead zone.

3. Control
==========

nitap_ctrl runs on the falling edge of CLK. Its registers are listed below.

=============  ====================================================
Register       Content
=============  ====================================================
h, l           Each stage's two comparator decisions, from the stage register
timeout        Each stage's timeout flag
slewdone       Each stage ended amplification without a timeout, on
               slew-done or on the fixed delay
idle           Each stage idle, ANDed for the flush acknowledge
ft, eoc        Flash thermometer code and end-of-chain flag
dout           sum over k of (h_k + l_k) 2^(7-k) plus the flash count,
               clamped to 0 to 255
=============  ====================================================

Each stage loads its decision and flags into its own register on its own
sample request, so the control block's inputs change well after the capture
edge. A sample taken at edge n is on DOUT after edge n + 2.

On EN the control block synchronises EN, raises AEN, holds RST until every
stage is idle, runs 16 conversions with the CMFB coarse step and raises
DVALID at the 26th edge after EN, 1.28 us later at 20 MHz. After warm-up an
end-of-chain flag found low at the capture edge raises LATE, drops DVALID for
that code and starts a new flush.

4. Power-down
=============

EN low clears AEN and asserts RST. Every stage then sits idle with its ring
amplifiers and comparators off, the ladder is opened and clamped to ground,
and the input switches are open with their boost capacitors precharging.
CLK meets AEN at its first gate in stage 1, so a running clock toggles no
node inside the macro.

5. Timing budget
================

The slow-corner budget of one stage is given below. The chain of six
stages and the flash must end 10 ns before the next capture edge.

==========================================  ==============
Interval                                    Slow corner
==========================================  ==============
Slew of a full-scale residue                2.5 ns
Fine settling t_d2                          3.0 ns
Comparator, request and acknowledge         0.7 ns
Timeout, t_d2 skipped                       5.0 ns
==========================================  ==============
