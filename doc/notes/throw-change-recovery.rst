Rail recovery after a throw change
==================================

1. Failure
----------

The throws bench changes the throw four times in slow mode, 1.8 us apart,
and applies its tone 1.5 us after each change. At that instant VNEG is short
of its settled level at every corner, by 0.17 V at ss_cold (-0.81 V against
-0.98 V). The plan budgets the recovery of a throw change at 2 us in slow
mode. Every throw is still routed with over 37 dB of rejection.

The figures below come from `make signoff` on the schematic, with the
settled level taken from the startup bench at the same corner.

========  ==================  ===================
corner    VNEG at the tone    VNEG settled, slow
========  ==================  ===================
tt        -1.02 V             -1.08 V
ss_hot    -0.93 V             -0.98 V
ss_cold   -0.81 V             -0.98 V
ff_hot    -1.13 V             -1.22 V
========  ==================  ===================

2. Cause
--------

A throw change turns two level shifters to VNEG (the old series arm and
the new shunt arm), and each falling flip draws 5.3 to 6.6 pC from the rail,
most of it the arm's gate charge. One slice moves at most C_fly (VDD - |VNEG|)
a cycle, about 0.7 pC at 1.62 V and less as VNEG nears its level. The
12 pC of a change therefore takes at least 17 cycles (1.7 us) with the
slice running on every cycle, which leaves no margin in the 1.8 us between
changes.

3. Fix
------

Not made yet, and listed in signoff/pending. Running all four slices for a
fixed number of cycles after each change of the control lines, or larger
flying capacitors in slice 0, would both bring the recovery inside 2 us.
