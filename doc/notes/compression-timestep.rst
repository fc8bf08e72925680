Compression stop on an on-arm body
==================================

1. Failure
----------

With 285 periods per tone, the first cut's compression bench stopped at
tt with "timestep too small" on ``xdut.bs1_1`` at 1.737 us, 82 ns into the
20 dBm tone, after 558 CPU-seconds here (22 CPU-minutes in CI). The
reworked bench stopped the same way at 1.0567 us, 33 ns into its 20 dBm
tone, on the schematic with the six-FET shunt arms.

2. Cause
--------

The body is not driven into real conduction. At the stop the body diode
MB carried 2.4 pA in reverse, and the body-to-drain junction of FET 1 was
forward biased by only 0.21 V at the RF troughs (47 pA) in the first-cut
run and 0.40 V (16 nA) in the reworked one.

The stop follows the deep n-well of the on arm. It is tied to VDD through
50.7 kohm and bootstrapped by the RF, so it swings from about 0 V to 3.7 V
at tt. At the default relative tolerance (1e-3), charge errors in the
nonlinear junction capacitances of this high-impedance well and its four
bodies pulled the well's troughs down to -0.27 V within 30 ns, into the
forward knee of the deep n-well to substrate junction, and Newton then
failed on the floating body. The table below lists the reruns of the
reworked deck from 1.0 to 1.075 us at tt (schematic).

=================================================  ==============================
change                                             result
=================================================  ==============================
none                                               stops at 1.0557 us on bs1_1
rshunt = 1e12                                      stops at 1.0567 us on bs1_1
arm 1 well junctions as linear capacitors          runs through
reltol = 1e-4                                      runs through, well trough 0.0 V
=================================================  ==============================

With the tighter tolerance the well's troughs settle near 0.0 V, so the
stop was numerical. The well's trough itself reaches the edge of forward
bias at tt, which the plan's rule (the well-to-substrate junction reverse
biased at 20 dBm) does not allow at 1.62 V. That is a design finding for
the well tie, not a bench fault.

3. Fix
------

The compression bench sets ``.option reltol=1e-4``. The whole bench then
takes 200 to 240 CPU-seconds a corner here, including 12 s of library
load, and runs through at tt, ss_hot, ss_cold and ff_hot.
