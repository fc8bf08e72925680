Model loss of the off arms
==========================

1. Failure
----------

The first cut of the model read every shunt element of the path (the off
series arms at ANT, the on arm's own capacitance to ground and the load on
the on throw) as a capacitor with a series resistance, taken from its
admittance at 1 GHz. At 2 GHz the model then lost 0.861 dB where the
transistors of the same run lost 0.728 dB, an error of 0.134 dB at tt
against the 0.2 dB allowed (model bench, schematic core).

2. Cause
--------

A series resistance gives a conductance that grows with the square of the
frequency. The off arms lose their power in the 40.8 kohm gate and
drain-source resistors, which are far above the reactance of the FET
capacitances, so that conductance is nearly flat with frequency. Runs of
the same deck at 1 and 2 GHz moved the conductance of an off series arm by
a factor of 1.44 and that of the on throw by 1.09, not by 4.

3. Fix
------

Each shunt element is a capacitance with a conductance in parallel, both
taken at 1 GHz. The model bench then read the errors below at 2.0 GHz on
the schematic core, with the transistor loss from the same run.

=========  ==========  ===========  =========
corner     model       transistors  error
=========  ==========  ===========  =========
tt         0.716 dB    0.728 dB     0.012 dB
ss_hot     0.948 dB    0.965 dB     0.017 dB
ss_cold    0.720 dB    0.737 dB     0.017 dB
ff_hot     0.809 dB    0.817 dB     0.008 dB
=========  ==========  ===========  =========
