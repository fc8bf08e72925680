Kit junction diodes in ngspice
==============================

1. Failure
----------

Every deck that held the kit's level-3 junction diodes misbehaved, in three
ways that were first taken for separate faults.

* The operating point of ``arm_nodes`` at tt failed gmin and source stepping
  and fell back to a transient operating point, which left the stack nodes at
  +60 mV and a deep n-well at 1.85 V, above its own supply.
* A stopped ``cp_slice`` loaded a VNEG held at -1.1 V with 5.7 uA through its
  p-well to deep n-well diode, against 70 pA without it.
* The whole-circuit transients (``throws``, ``wakeup``, ``startup``) stopped
  with "timestep too small" on a body or gate node within the first 600 ns.

A ``pw2dn`` diode of 600 um2 fed through 20 kohm from -0.97 V with its
cathode at 1.62 V settled at -2.05 V, where it should sit within 0.1 mV of
-0.97 V. Four reverse-biased ``pw2nd_05v5`` diodes on ideal sources carried
exactly 2^-16 A (15.26 uA) each in transient.

2. Cause
--------

The combined library that the sign-off tool loads gives ``pw2nd_05v5`` a
series resistance of 981e-12 and ``pw2dn`` and ``ps2dn`` 900e-12, which the
level-3 diode divides again by the instance area. The result is a
conductance of 1e9 to 1e12 S beside picoampere junction currents, so a
junction current is resolved only to 2^-n A steps of microamps. The kit's
plain ngspice library carries 981 and 900 for the same cards, and a
``pw2dn_noresistor`` variant with none.

3. Fix
------

* The body-to-gate element of every arm FET is now a diode-connected
  nfet_g5v0d10v5 (1/0.5 um, drain, gate and bulk on the body, source on the
  FET gate), whose junctions are BSIM's. The kit's ``pw2nd_05v5`` with
  ``rs_int=981``, the parameter its subcircuit exposes, cleared the operating
  point and the wake-up run, but still stopped the supply-ramp start-up at
  379 ns on a shunt-arm body diode, with ``rs_int=0`` likewise and with
  gmin raised to 1e-10. The diode-connected device ran the same deck through.
  It is a 5 V device because an on arm holds its gate 2.3 V above its
  floating body, beyond the 1.95 V range of nfet_01v8.
* The well junctions use ``well_pw2dn`` and ``well_ps2dn`` from
  ``spice/junctions.spice``. They repeat the kit's cards, with the corner
  parameters of the loaded library, and leave out the series resistance, as
  the kit's ``noresistor`` variant does. The fed ``pw2dn`` case above then
  settles at -0.97200 V.
* ``sw_wells`` and ``cp_slice`` use these cards. ``neg_level_shifter`` still
  carries no well junctions of its own (under 0.1 pF on a 100 pF rail).

4. Runs
-------

Isolated decks of reverse-biased diodes on ideal sources at tt and -40 C,
plain ngspice with the combined library. Then ``arm_nodes``, ``sparams``,
``throws``, ``wakeup`` and ``startup`` at tt through the sign-off tool on the
schematic, and the start-up deck to 3 us by hand with each body element.
