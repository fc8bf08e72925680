On-gate supply at high supply and low temperature
=================================================

1. Failure
----------

At 1.98 V the on-gate clamp of gate_supply holds VGON below VDD only when
it is hot or fast. The gate_supply bench (gate_supply alone, no load,
schematic, `signoff sim CONFIG gate_supply --corner CORNER` with the
scratch corners of crossings.rst, run cross_gate_supply) gives the levels
below.

=========  =======  =======  =========  ===========
process    VDD      temp     VGON       clamp (uA)
=========  =======  =======  =========  ===========
ff         1.98 V   85 C     1.845 V    12.95
ff         1.98 V   -40 C    1.977 V    0.30
tt         1.98 V   85 C     1.878 V    8.44
tt         1.98 V   27 C     1.953 V    2.31
tt         1.98 V   -40 C    1.979 V    0.10
ss         1.98 V   85 C     1.914 V    5.52
ss         1.98 V   -40 C    1.980 V    0.03
sf         1.98 V   -40 C    1.980 V    0.01
fs         1.98 V   -40 C    1.970 V    0.87
=========  =======  =======  =========  ===========

The compression bench at ff_hot put the on FETs 0.05 to 0.08 V above VGON
at the 20 dBm peaks (gate-supply.rst). With VGON at 1.95 to 1.98 V the on
FETs would reach about 2.03 to 2.06 V, against the 1.95 V range of
nfet_01v8. Only ff_hot of the sign-off corners sits at 1.98 V, so no row
sees this.

2. Cause
--------

The clamp is two diode-connected pfet_g5v0d10v5 in subthreshold, and VGON
is VDD less the clamp current through the 11.7 kohm feed. The clamp's
knee has no reference, so it follows the threshold, which rises by a few
tenths of a volt from 85 C to -40 C and with the slow process. Cold or slow, the
clamp draws well under 1 uA at 1.98 V and VGON stays at VDD.

3. Fix
------

Not made. VGON needs a level that does not follow the threshold, for
example a regulator from a reference, held near 1.85 V at every process
and temperature. Until then the case stands in signoff/pending
(gate_supply_process) with these figures.
