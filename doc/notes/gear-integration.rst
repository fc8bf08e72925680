Gear integration in the whole circuit
=====================================

1. Failure
----------

With ``method=gear`` among the sign-off configuration's simulator options,
the ``throws`` bench at tt stopped at 254 ns with "timestep too small" on a
series-arm body node, with the junction-diode fix already in place.

2. Cause
--------

Not isolated further. The same deck ran past that point with the default
trapezoidal method, and with no method option at all.

3. Fix
------

The configuration sets no integration method. ``throws`` at tt then routes
all four throws in 92 CPU-seconds.

4. Runs
-------

The deck that the sign-off tool wrote for ``throws`` at tt, run by hand to
600 ns with ``method=gear``, ``method=trap`` and no method.
