Regulated rail level set by the time step
=========================================

1. Failure
----------

The slow-mode and fast-mode levels of VNEG depended on the simulator's
tolerance rather than on the circuit. In a deck of the rail alone (cp_clock,
four cp_slice, vneg_sense and 100 pF) at ss_cold, schematic, fast mode
settled at -1.084 V against -0.983 V in slow mode, 10.9% deeper, with a
1 ns time step at ngspice's default tolerances. The same deck with a 0.1 ns
step gave -0.975 V in both modes. The 7% fast-mode overshoot at ff_hot of
review item FC-3 is very likely the same effect.

2. Cause
--------

Each comparator decides on a difference of a few millivolts at the divider
tap, and its latch resolves within a fraction of a nanosecond. With the
default relative tolerance (1e-3 of node voltages near 1.8 V) the local
truncation error allows steps over which that difference is lost, so
decisions near the threshold are wrong, mostly toward another pump cycle.

3. Fix
------

Every deck that holds the regulator sets ``.option reltol=1e-4``. With it
the rail deck gives -0.975 V in both modes at ss_cold with 1 ns steps, as
with 0.1 ns steps, and ``trtol=1`` gives the same. The sparams and
compression benches hold the regulator too and need the same option.

With the option and the two-threshold regulation, the wakeup bench, which
now judges every gate against the slow-mode level of its own deck, finds
fast mode at most 0.82% (tt), 0.99% (ss_cold) and 0.61% (ff_hot) deeper
than slow mode, on the schematic. The option roughly doubles the CPU time of
the whole-circuit benches (wakeup 165 s, startup and throws near 200 s at
tt).
