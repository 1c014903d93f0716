=====================================================
d_cosim time reversal at the fast corner
=====================================================

1. Symptom
==========

A 4-conversion pilot of the first build with gear integration at reltol
1e-3 finished at ff_hot, but d_cosim printed ``Error: time reversal ... in
Icarus Shim VPI`` three times, each about 30 ps after a CLK fall, with the
shim about 2.3 ps ahead of the time that ngspice went back to. Any ngspice
error voids a sign-off run. Trapezoidal integration at the same reltol
stopped at 367 ns with the same message and ``Timestep too small``.

2. Cause
========

The control block's clock reached d_cosim through an adc_bridge on the
analog CLK node. The bridge raises its event at the time point where the
crossing is found, and the Icarus shim advances to it at once. When the
macro's response to the same edge then makes ngspice reject that step and
retry a shorter one, the analog time goes back behind the shim, which
cannot take a step back.

3. Fix
======

The clock is now born digital in the shared fixture (a d_osc at 20 MHz,
first fall at 60 ns) and reaches the control block as an event, so no
analog crossing feeds d_cosim at the edge. The macro's CLK pin gets the
same clock through a dac_bridge with 50 ps edges and 50 ohm, as before.
The same pilot deck of the first build at ff_hot with gear at reltol 1e-3
then ran clean (``make pilot CORNER=ff_hot``, 510 ns in 991 s of CPU, 9,206
time points, no ngspice error). The stage registers still reach the
control block through adc_bridges, but they change at least 2 ns after the
CLK edge, where no edge of the macro's own is pending.
