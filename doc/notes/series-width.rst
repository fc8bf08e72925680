Series arm width
================

1. Choice
---------

Each FET of a series arm is 520 um wide, in 104 fingers of 5 um, at
L = 0.15 um. Loss falls and return loss worsens as the width grows, and at
ss_hot the loss margin is the smaller of the two, so the width is the top of
the planned range of 450 to 520 um. The shunt arms stay at 80 um.

2. On-resistance
----------------

The series FET's on-resistance was measured with the ``fet_ron`` bench
(``signoff sim signoff/gemthrow.toml fet_ron --corner CORNER``), one FET with
the arm's own geometry, 50 mV across it and the gate at VDD. The results are
listed below.

======== ======================== ===========================
corner   R x W, body 0 V (ohm um) R x W, body -0.5 V (ohm um)
======== ======================== ===========================
tt       923                      980
ss_hot   1243                     1342
ff_hot   1100                     1160
======== ======================== ===========================

At ss_hot this is 18% above the 1.05 kohm um of the plan, so a 520 um arm is
9.6 ohm, not the 9 ohm that the plan aimed at. The loss row is judged on the
whole path and still holds (section 3).

3. Width sweep
--------------

The ``width_sweep`` bench holds five copies of the ANT to RF1 path, one per
width, with throw 1 on, the other series arms off with their shunt arms on,
the well junctions of ``sw_wells`` scaled to each width, the estimated wires
and the deep n-well tie of every arm in place. Gates sit at VDD and
-0.6 VDD, and bodies float at their operating point. It was run with
``signoff sim signoff/gemthrow.toml width_sweep --corner ss_hot`` and gave the
figures below.

================ ===================== ==================================
width per FET    insertion loss 2 GHz  worst return loss 0.5 to 3 GHz
================ ===================== ==================================
300 um           1.49 dB               12.51 dB
360 um           1.31 dB               12.24 dB
420 um           1.19 dB               11.83 dB
480 um           1.11 dB               11.35 dB
540 um           1.05 dB               10.87 dB
================ ===================== ==================================

The sweep leaves out the on-arm body level after a throw change, which the
``sparams`` bench takes from its transient. With 520 um that bench gives the
figures below (``signoff sim signoff/gemthrow.toml sparams --corner CORNER``,
schematic).

======== ========= ========= =========== ============== ===============
corner   loss      isolation return loss off arm input  path shunt
======== ========= ========= =========== ============== ===============
tt       0.82 dB   40.9 dB   12.1 dB     87 fF          500 fF
ss_hot   1.07 dB   38.8 dB   11.0 dB     100 fF         561 fF
======== ========= ========= =========== ============== ===============

These are the figures of the current circuit, whose sparams transient runs
the whole circuit and whose body elements are diode-connected devices. The
width sweep above was run before both changes, with kit body diodes and gates
driven by bench sources.

Note that the path shunt capacitance at ss_hot is 11 fF over the 0.55 pF
budget, and loss has 0.13 dB of margin to the specification's 1.2 dB before
extraction. Neither figure leaves room for a wider arm or for more ANT wiring.
