Negative-rail level shifter sizing
==================================

1. Design
---------

Two 1.8 V inverters buffer IN, so that the logic bridge drives one minimum
gate. Their outputs gate the two g5v0d10v5 pull-ups of a cross-coupled
latch whose NMOS sit in an isolated p-well at VNEG. Each latch node drives
a VDD-to-VNEG inverter, and the inverter on the latch node that falls when
IN rises gives OUT. The arm's gate load therefore never loads the latch,
and the contention is fought on two small internal nodes.

2. Contention
-------------

A pull-up has only VDD of gate drive (0.37 V of overdrive at sf, -40 C and
1.62 V), while the latch NMOS it fights has VDD - VNEG, 2.6 V. The latch
NMOS is therefore long and narrow (0.42/2 um) and the pull-up is sized from
a sweep of its width at sf, -40 C, 1.62 V against a settled VNEG of -0.97 V,
with the stand-in arm load of the level_shifter bench.

The sweep results are given in the table below.

=================  ==============  ==============
pull-up W (um)     flip rise (ns)  flip fall (ns)
=================  ==============  ==============
2.0                143             159
2.1                93              96
2.2                55              54
2.4                20              19
3.0                7.0             4.7
6.0                2.6             1.1
=================  ==============  ==============

A 2.2 um pull-up just meets 50 ns, and none below 2 um flips at all. The
pull-ups are 6 um, 2.7 times the needed width and current at that corner.

3. Results
----------

The figures below come from `signoff sim signoff/gemthrow.toml
level_shifter --corner CORNER`. The sf row was run from a scratch copy of
the configuration with an added corner (sf, 1.62 V, -40 C, nominal res and
cap), since sf is not a sign-off corner.

==========  ============  ============  ===============  ===============  ==============
corner      flip rise     flip fall     VNEG charge,     VNEG charge,     static current
            (ns)          (ns)          rise (pC)        fall (pC)        from VDD (nA)
==========  ============  ============  ===============  ===============  ==============
tt          2.05          0.66          0.19             5.92             0.49
ss_cold     2.71          1.08          0.14             5.28             0.05
sf_cold     2.60          1.13          0.17             5.31             0.05
==========  ============  ============  ===============  ===============  ==============

Over 8 fixed-seed mismatch samples at sf_cold the rise time spans 2.45 to
2.65 ns and the fall time 1.08 to 1.14 ns, far inside 50 ns.

On a rising OUT only the crowbar current reaches VNEG. On a falling OUT
VNEG also takes the gate charge of the arm (4 x 0.5 pF from VDD to VNEG in
the stand-in load), which is most of the 5.3 to 5.9 pC. A real 480 um arm
has more gate capacitance than the stand-in, and its bodies follow the
gates down through their diodes, so the charge per falling flip will be
larger. sw_series_arm could not replace the stand-in, because its kit body
diodes stop the transient at the falling flip.

4. Well junctions
-----------------

The four NMOS share a 9 x 7 um p-well at VNEG inside a 19 x 17 um deep
n-well tied to VDD. Both junctions are in the netlist with these drawn
areas and perimeters, through the project's junction cards
(spice/junctions.spice), as in cp_slice. The p-well junction adds under
0.1 pF to VNEG per level shifter, and the deep n-well junction loads VDD
alone.

With the junctions in, 8 fixed-seed mismatch samples at sf, -40 C and
1.62 V flip in 2.45 to 2.67 ns (rise) and 1.12 to 1.19 ns (fall), and the
static current drawn from VNEG is 2.9 nA (level_shifter bench at that
crossing, schematic, doc/notes/crossings.rst).
