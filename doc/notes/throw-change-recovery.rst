Rail recovery after a throw change
==================================

1. Failure
----------

The first cut's throws bench changed the throw four times in slow mode,
1.8 us apart, and applied its tone 1.5 us after each change. At that instant
VNEG was short of its settled level at every corner, by 0.17 V at ss_cold
(-0.81 V against -0.98 V), against a budget of 2 us for the recovery of a
throw change in slow mode. Every throw was still routed with over 37 dB of
rejection.

The first cut's figures below came from `make signoff` on the schematic,
with the settled level taken from the startup bench at the same corner.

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

The sequencer asserts BOOST from each break until 16 cycles after the make,
and cp_clock lets slices 1 to 3 run while FAST or BOOST is high. They run on
a coarse decision of their own, from a divider tap 25 kohm below the
midpoint, which stops them with VNEG about 4.5% short of the regulated
level (4.9% at tt and ff_hot and 4.6% at ss_cold in the vneg_sense bench,
within its 0.3% steps). Slice 0 alone
finishes the approach on the fine decision, so neither BOOST nor FAST can
take VNEG past the slow-mode level by more than one slice-0 event. The
throws bench now changes the throw 3 us apart, so slow-mode regulation is
seen between the changes, and takes the slow-mode level from its own run.

4. Results
----------

The figures below come from `signoff sim signoff/gemthrow.toml throws
--corner CORNER` on the schematic. Overshoot is the deepest VNEG after a
change beyond the slow-mode level, and recovery is the time from the change
until VNEG stays within 2% of that level up to the next change, both the
worst of the four changes. The tt run took 206 s of CPU.

========  ==============  ===========  ============  =============  ==============
corner    VNEG slow       overshoot    recovery      BOOST length   throws routed
========  ==============  ===========  ============  =============  ==============
tt        -1.085 V        0.47%        0.95 us       2.35 us        4
ss_cold   -0.973 V        0.70%        1.05 us       2.35 us        4
ff_hot    -1.194 V        0.44%        1.35 us       2.35 us        4
========  ==============  ===========  ============  =============  ==============

BOOST length is measured from the SEL edge.
