=========================================
d_cosim model path folded to lower case
=========================================

1. Symptom
==========

The smoke deck could not load the compiled control model when the path in
``sim_args`` held capital letters. ngspice reported
``/tmp/nitap_c/mainroot/build/ctrl.vvp: Unable to open input file`` for a
link named ``/tmp/nitap_C/MainRoot``. The d_cosim instance then warned of
mismatched port counts and ran with no model.

2. Cause
========

ngspice folds the netlist to lower case before d_cosim reads its string
parameters, so a path is only found when it is lower case throughout. An
unexpanded ``$ROOT`` is folded to ``$root`` in the same way.

3. Fix
======

The pytest run places a lower-case link (``project``) to the project root in
its run folder and substitutes ``$ROOT`` with that relative path. signoff
links the model file into each run folder itself when the ``.model`` line
names ``ivlng`` and ``sim_args`` on one line, so the converter decks are not
affected. A deck run by hand needs a link of the same kind.
