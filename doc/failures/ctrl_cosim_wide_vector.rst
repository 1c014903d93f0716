===================================================
Control inputs scrambled above bit 31 under d_cosim
===================================================

1. Symptom
==========

nitap_ctrl was first written with one 36-bit input vector. Under ngspice
d_cosim with Icarus (``simulation="ivlng"``) no falling clock edge reached
the state machine, so no output left its initial unknown value. A probe
module that printed its input vector showed bits 35 to 32 as ``z`` or ``0``
whatever the deck drove, while bits 31 to 0 followed the deck in order.

2. Cause
========

The Icarus side of d_cosim in ngspice-45 handles a port wider than 32 bits
wrongly. Ports of 32 bits or fewer are joined correctly, in port order and
MSB first, so the deck's node list maps as expected.

3. Fix
======

The inputs are split into four ports (``clk``, ``en``, the 30-bit
``stage_in`` and the 4-bit ``flash_in``), each at most 32 bits wide. The node
list in the deck is the same as for the single vector. The output vector has
19 bits and is unchanged. The smoke deck checks the mapping with unequal
stage codes and one timeout flag, so a reversed or shifted group changes
the printed code or flag word.
