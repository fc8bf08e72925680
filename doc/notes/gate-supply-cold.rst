On-gate supply at high supply and low temperature
=================================================

1. Failure
----------

At 1.98 V the on-gate clamp of gate_supply holds VGON below VDD only when
it is hot. The gate_supply bench (gate_supply alone, no load, schematic,
`signoff sim CONFIG gate_supply --corner CORNER` with the scratch corners of
crossings.rst) gives the levels below for the present clamp of two 240/1 um
diode-connected PMOS (runs gs_CORNER, for example gs_tt_27_hi), beside the
earlier 80 um clamp (run cross_gate_supply). Res and cap are nominal.

=========  =======  =======  =========  ===========  ===============
process    VDD      temp     VGON       clamp (uA)   VGON, 80 um
=========  =======  =======  =========  ===========  ===============
ff         1.98 V   85 C     1.750 V    18.72        1.845 V
ff         1.98 V   -40 C    1.970 V    0.83         1.977 V
tt         1.98 V   85 C     1.807 V    14.30        1.878 V
tt         1.98 V   27 C     1.921 V    5.02         1.953 V
tt         1.98 V   -40 C    1.977 V    0.28         1.979 V
ss         1.98 V   85 C     1.856 V    10.31        1.914 V
ss         1.98 V   -40 C    1.979 V    0.08         1.980 V
sf         1.98 V   -40 C    1.980 V    0.02         1.980 V
fs         1.98 V   -40 C    1.956 V    2.14         1.970 V
=========  =======  =======  =========  ===========  ===============

The compression bench at ff_hot put the on FETs 0.05 to 0.08 V above VGON
at the 20 dBm peaks (gate-supply.rst). The larger clamp brings every 85 C
case under 1.86 V, but at tt and 27 C VGON is 1.92 V and at -40 C 1.96 to
1.98 V for every process. The on FETs would then reach about 1.97 to 2.06 V,
against the 1.95 V range of nfet_01v8. Only ff_hot of the sign-off corners
sits at 1.98 V, so no row sees this.

2. Cause
--------

The clamp is two diode-connected pfet_g5v0d10v5 in subthreshold, and VGON
is VDD less the clamp current through the 11.7 kohm feed. The clamp's knee
has no reference, so it follows the threshold, which rises by a few tenths
of a volt from 85 C to -40 C and with the slow process. Tripling the width
moves the knee by only a subthreshold slope times ln 3, so it lowered VGON
by 58 to 95 mV at 85 C, 32 mV at tt and 27 C, and 0 to 14 mV at -40 C.
There the clamp draws 0.02 to 2.1 uA at 1.98 V, and VGON stays within
25 mV of VDD.

3. Fix
------

Not made. VGON needs a level that does not follow the threshold, held near
1.85 V at every process and temperature. Until then the case stands in
signoff/pending (gate_supply_process) with these figures.

A referenced clamp, not built, would keep the feed resistor and the
decoupling and replace the diode pair by a shunt device driven from an
error amplifier, which compares a fraction of VGON with a reference. It
would need the following.

==============  =============================================================
item            need
==============  =============================================================
reference       a bandgap from the kit's pnp_05v5, about 1.2 V, or a 0.6 V
                fraction of it, that starts and holds at VDD = 1.62 V;
                untrimmed, about 1.5% over process and temperature, which
                puts the clamp level at 1.85 V within about 30 mV
divider         VGON to the reference level, about 2 Mohm of res_high_po
                (under 1 uA)
shunt           a PMOS from VGON to VSS that sinks up to (1.98 V - 1.82 V) /
                10 kohm = 16 uA, the feed at the low res corner; below the
                clamp level, at 1.62 to 1.8 V, it is off
current         reference, amplifier and divider 3 to 5 uA from VDD in every
                mode, against the 60 uA of supply_current_slow (10.8 uA at
                tt now); the shunt adds up to 16 uA at 1.98 V only
area            about 100 x 100 um for the bandgap's PNP and resistors, the
                amplifier and the shunt, beside the 4 plates of 50 x 50 um
                of decoupling already in the block
==============  =============================================================

The amplifier only has to follow the throw changes' recharge of VGON
(about 1 us), so a loop of a few MHz on the 20 pF of decoupling is enough.
