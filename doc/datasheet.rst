==================
Gemthrow datasheet
==================

SP4T antenna switch with negative-rail controller, SKY130

1. Description
==============

Gemthrow connects an antenna pin (ANT) to one of four throws (RF1 to RF4)
for a sub-3 GHz transceiver. Each throw has a series arm of four nfet_01v8
devices between ANT and the throw and a shunt arm of six from the throw to
ground. Every FET sits in its own isolated p-well inside a deep n-well that
is tied to VDD through a res_high_po, so the well is bootstrapped at RF,
and clamped from VDD by a 5 V NMOS, so that at 20 dBm it stays above the
substrate. A
diode-connected device from each body to its gate replaces the body
resistor. The body follows the gate, and one level shifter drives a whole
arm. FET 1 of every arm carries a small MIM from drain to gate, which keeps
an off stack within the 1.95 V range of nfet_01v8 at 20 dBm.

Off gates sit at VNEG, which a four-slice cross-coupled charge pump holds at
0.545 VDD below ground. A fine comparator runs slice 0 in slow mode, and a
coarse comparator adds slices 1 to 3 while VNEG is more than about 6 to 7.5% short
and FAST or BOOST is high. On gates sit at VGON, which a clocked doubler
regulates near 1.80 V at every supply. A bandgap cell hung from VGON, a
preamplifier and a clocked comparator let one small doubler event through
each CLK cycle while VGON is low, a boost doubler runs with BOOST and at
start-up, and a shunt clamp limits VGON above its level. A break-before-make sequencer, clocked by the 10 MHz
CLK, turns the old series arm off, waits three cycles, and then connects the
new throw, and it asserts BOOST from each break until 16 cycles after the
make.

The block diagram is shown below.

.. code-block:: text

   CLK --+--> throw_sequencer --CTL[7:0], BOOST--+
         |                                        v
         +--> cp_clock --PA/PB x4--> cp_slice x4 --> VNEG (C_OUT) --> neg_level_shifter x8 --> gates
   EN, FAST, BOOST --^                   |                              ^
                     +-- PUMP, COARSE <- vneg_sense          gate_supply (VGON)
   ANT --+-- series arm -- RF1 -- shunt arm -- VSS      sw_core: 4 series and 4 shunt arms, drawn
         +-- ... RF2, RF3, RF4

2. Ports
========

The ports of the gemthrow top cell are listed below.

============================  =========  ==============  ==============================================
port                          direction  level           function
============================  =========  ==============  ==============================================
ANT                           RF         0 V dc          antenna, 50 ohm
RF1 to RF4                    RF         0 V dc          throws, 50 ohm
VDD, VSS                      supply     1.62 to 1.98 V  single supply and ground
CLK                           in         CMOS            10 MHz clock of the pump, comparators and sequencer
EN                            in         CMOS            enables the pump; low leaves VNEG at VSS
FAST                          in         CMOS            1 lets slices 1 to 3 run on the coarse decision
CTL_S1 to CTL_S4              in         CMOS            series arm controls, from the sequencer
CTL_H1 to CTL_H4              in         CMOS            shunt arm controls, from the sequencer
BOOST                         in         CMOS            from the sequencer, slices 1 to 3 after a throw change
============================  =========  ==============  ==============================================

The sequencer (rtl/throw_sequencer.sv) is delivered as logic beside the
analog top. Its ports are listed below.

==========  =========  ==================================================
port        direction  function
==========  =========  ==================================================
clk         in         CLK
rst_n       in         asynchronous reset, low gives every series arm off
throw_en    in         1 connects the throw that sel names
sel[1:0]    in         throw 1 to 4
series_on   out        CTL_S1 to CTL_S4
shunt_on    out        CTL_H1 to CTL_H4
boost       out        BOOST
==========  =========  ==================================================

3. Operating conditions
=======================

The conditions under which the characteristics hold are listed below.

==========================  ==========================================
parameter                   value
==========================  ==========================================
supply VDD                  1.62 to 1.98 V
temperature                 -40 to 85 C
CLK                         10 MHz, CMOS levels
RF ports                    50 ohm, 0 V dc
input power                 up to 20 dBm at ANT
throw change                with no RF applied
==========================  ==========================================

The sign-off corners are given below. Each slow and fast corner carries
the kit's matching resistor and capacitor corner.

=========  =======  ======  =======  ==============
corner     process  VDD     temp     res and cap
=========  =======  ======  =======  ==============
tt         tt       1.80 V  27 C     typical
ss_hot     ss       1.62 V  85 C     high
ss_cold    ss       1.62 V  -40 C    high
ff_hot     ff       1.98 V  85 C     low
=========  =======  ======  =======  ==============

4. Electrical characteristics
=============================

Every figure in this section comes from ``signoff run
signoff/gemthrow.toml`` in the clean-clone CI run of commit 531ed10 unless
it says otherwise. The switch core is simulated from the merged-finger
extraction of its layout, and every other analog block from its
schematic, with the sequencer co-simulated. Figures marked model come from
the model bench of the same run.

4.1 At the typical corner
-------------------------

The characteristics at tt (1.80 V, 27 C) are listed below.

==============================================  ===========  ==============  =========
parameter                                       value        limit           source
==============================================  ===========  ==============  =========
insertion loss at 2.0 GHz, worst throw          1.185 dB     at most 1.2     extracted
isolation to an off throw at 2.0 GHz            32.2 dB      at least 25     extracted
return loss at ANT, 0.5 to 3 GHz                9.26 dB      at least 10     extracted
gain change at 20 dBm, 1.9 GHz                  -0.004 dB    within 0.1      extracted
input P0.1dB at 1.9 GHz                         24.4 dBm     at least 24     model
H2 and H3 at 20 dBm, 1.9 GHz                    -47.1, -57.6 dBc             extracted
fast-mode wake-up                               2.46 us      at most 5       extracted
slow-mode start-up from supply ramp             11.7 us      at most 25      extracted
VNEG in slow mode                               -0.98 V                      extracted
VNEG ripple in slow mode                        8.7 mV       at most 50      extracted
slow-mode supply current                        10.8 uA      at most 60      extracted
==============================================  ===========  ==============  =========

Return loss misses its limit at tt, and loss meets it with 0.015 dB to
spare.

4.2 Over corners
----------------

The table below gives the same parameters at every sign-off corner.

=====================================  ==========  ==========  ==========  ==========  ===========
parameter                              tt          ss_hot      ss_cold     ff_hot      limit
=====================================  ==========  ==========  ==========  ==========  ===========
insertion loss at 2.0 GHz              1.185 dB    1.450 dB    1.229 dB    1.243 dB    at most 1.2
isolation at 2.0 GHz                   32.2 dB     30.7 dB     31.7 dB     32.0 dB     at least 25
return loss, 0.5 to 3 GHz              9.26 dB     8.47 dB     8.61 dB     9.87 dB     at least 10
shunt capacitance on the path          711 fF      776 fF      783 fF      640 fF
gain change at 20 dBm                  -0.004 dB   -0.013 dB   -0.002 dB   -0.009 dB   within 0.1
input P0.1dB (model)                   24.4 dBm    24.0 dBm    23.8 dBm    25.0 dBm    at least 24
fast-mode wake-up                      2.46 us     2.45 us     2.95 us     2.36 us     at most 5
slow-mode start-up                     11.7 us     11.3 us     13.7 us     11.2 us     at most 25
VNEG in slow mode                      -0.98 V     -0.88 V     -0.88 V     -1.08 V
VNEG ripple                            8.7 mV      7.5 mV      7.9 mV      8.8 mV      at most 50
on-gate level VGON                     1.787 V     1.608 V     1.610 V     1.803 V
throws routed                          4           4           4           4           4
=====================================  ==========  ==========  ==========  ==========  ===========

Loss misses 1.2 dB at ss_hot, ss_cold and ff_hot, and return loss misses
10 dB at every corner. On the schematic core the same rows read 0.85 to
1.10 dB and 10.83 to 12.07 dB (clean-clone CI run of cc913c2). The drawn
core adds the licon contact resistance of its fingers and about 220 fF at
ANT, and a trade of the series width on the extraction did not meet both
rows. Every throw is routed at every corner and in all 8 mismatch samples
at ss_cold.

4.3 On-gate supply
------------------

The on-gate supply alone (gate_supply, gate_supply_startup and
gate_supply_loop benches of the same run, schematic) gives the figures
below. The level at 1.98 V is taken with VDD held there at each corner's
process and temperature, and the loop is measured at 1.88 and 1.98 V,
where the clamp acts.

=====================================  ==========  ==========  ==========  ==========  ===========
parameter                              tt          ss_hot      ss_cold     ff_hot      limit
=====================================  ==========  ==========  ==========  ==========  ===========
VGON at the corner's supply            1.787 V     1.608 V     1.610 V     1.803 V
VGON with VDD at 1.98 V                1.809 V     1.810 V     1.807 V     1.803 V     at most 1.84
block current, clamp off               2.23 uA     1.86 uA     1.07 uA                 at most 5 (tt)
start-up from a 1 us supply ramp       2.87 us     3.24 us     1.96 us     2.28 us     at most 5
clamp loop phase margin                54.5 deg    56.8 deg    57.4 deg    52.8 deg    at least 45
clamp loop unity-gain frequency        0.23 MHz    0.18 MHz    0.19 MHz    0.28 MHz    at least 0.1
=====================================  ==========  ==========  ==========  ==========  ===========

Over 8 fixed-seed mismatch samples the level at 1.98 V lies between 1.792
and 1.835 V at tt and between 1.787 and 1.830 V at ff_hot. At 1.98 V the
level stays between 1.801 and 1.809 V at every process from -40 to 85 C
(doc/notes/gate-supply-cold.rst). A supply step from 1.62 to 1.98 V with an
edge of 1 us or less takes VGON to about 1.96 V for up to 1.9 us before the
clamp engages (listed open).

5. Voltage share in an off stack
================================

The table below gives each FET's share of the ANT swing in the off series
arm of throw 2 at 20 dBm and 1.9 GHz, FET 1 nearest ANT, over the last 10
periods of the tone (compression bench, extracted core), with the largest
terminal voltages of any core FET against the 1.95 V range of nfet_01v8.

===========================  ==========  ==========  ==========  ==========
figure                       tt          ss_hot      ss_cold     ff_hot
===========================  ==========  ==========  ==========  ==========
FET 1                        38.6%       40.0%       39.7%       37.1%
FET 2                        23.1%       22.7%       22.8%       23.5%
FET 3                        17.6%       16.8%       17.0%       18.5%
FET 4                        20.6%       20.4%       20.5%       21.0%
largest Vgs                  1.84 V      1.67 V      1.66 V      1.87 V
largest Vgd                  1.88 V      1.71 V      1.70 V      1.91 V
largest Vds                  1.44 V      1.43 V      1.46 V      1.39 V
least off-FET margin         0.57 V      0.50 V      0.49 V      0.67 V
lowest on-arm deep n-well    0.40 V      0.23 V      0.18 V      0.62 V
===========================  ==========  ==========  ==========  ==========

The margin is the least distance of an off FET's gate-source voltage below
a 0.4 V threshold at the trough of the tone. The model bench reads the
same arm of the drawn core in small signal at 1.9 GHz and puts 38.7, 40.1,
39.8 and 37.2% on FET 1 at tt, ss_hot, ss_cold and ff_hot, within 0.1 point
of the table, with a least margin at 20 dBm of 0.549, 0.477, 0.456 and
0.646 V (model bench of the same run). The lowest on-arm deep n-well is
the least level that the well clamp holds over the last 10 periods.

6. Supply current
=================

The supply current in each mode is listed below, with no RF applied. The
slow-mode figure at tt is the mean over whole regulation cycles (idle
bench). The wake-up figure is the mean from EN to the instant every gate is
within 5% of its level, from VNEG at 0 V, and the fast-mode figure the mean
once awake with FAST still high (wakeup bench).

===========================  ==========  ==========  ==========  ==========
mode                         tt          ss_hot      ss_cold     ff_hot
===========================  ==========  ==========  ==========  ==========
slow mode, settled           10.8 uA
fast mode, while waking      60.9 uA     60.6 uA     49.5 uA     86.0 uA
fast mode, awake             10.4 uA     8.1 uA      7.8 uA      32.7 uA
===========================  ==========  ==========  ==========  ==========

Once VNEG is within the coarse threshold, fast mode runs slice 0 alone, so
its settled current stays near the slow-mode figure except at ff_hot.
How the ff_hot figure splits between the blocks was not measured.

7. Wake-up and throw change
===========================

Fast-mode wake-up is timed from EN until every switch gate is within 5% of
its slow-mode level, from VNEG at 0, -0.4 and -0.8 V, against a slow-mode
run in the same deck. A throw change in slow mode is followed by BOOST for
16 cycles after the make, and VNEG must stay within 5% beyond the
slow-mode level and return within 2% of it within 2 us. The figures are
listed below.

=======================================  ==========  ==========  ==========  ==========
figure                                   tt          ss_hot      ss_cold     ff_hot
=======================================  ==========  ==========  ==========  ==========
wake-up, worst of three starts           2.46 us     2.45 us     2.95 us     2.36 us
VNEG beyond the slow level while waking  1.43%       2.34%       2.04%       1.01%
VNEG beyond the slow level, throw change 0.73%       0.91%       0.76%       0.78%
recovery within 2%, throw change         1.15 us     1.05 us     1.15 us     1.45 us
break to make                            305 ns      309 ns      312 ns      304 ns
VGON droop at a throw change             0.21 V      0.18 V      0.17 V      0.21 V
=======================================  ==========  ==========  ==========  ==========

VNEG during wake-up in fast mode at each corner is plotted below
(doc/plots/vneg_wakeup.png).

.. image:: plots/vneg_wakeup.png

VNEG over four throw changes in slow mode is plotted below
(doc/plots/vneg_throws.png).

.. image:: plots/vneg_throws.png

Over 8 fixed-seed mismatch samples at ff_hot every throw was routed,
overshoot stayed at or below 2.52%, and one sample recovered in 2.99 us
because the bench took its slow-mode level while that sample's rail still
settled (run thr26_ff_hot, listed open).

8. Frequency response, linearity and ripple spur
================================================

Insertion loss, isolation and return loss against frequency at each
corner are plotted below (doc/plots/sparams.png, extracted core). The
Touchstone files of each throw state and corner are written to
build/touchstone/ by every sparams run.

.. image:: plots/sparams.png

Gain against input power from the model, with the transistor points of
the compression bench at -10 and 20 dBm, is plotted below
(doc/plots/gain.png). The model line holds the core and its wells alone
between 50 ohm ports with the on gates at VDD, so it sits about 0.1 dB
above the transistor points, which include the wires and the clamped on
gates.

.. image:: plots/gain.png

The harmonics and the ripple spur from the model are listed below (model
bench of the same run). They are model figures. The compression bench's harmonics (section 4.1) are 9 to
12 dB lower than the model's, which therefore bounds them.

==============================  ===========  ===========  ===========  ===========
model figure                    tt           ss_hot       ss_cold      ff_hot
==============================  ===========  ===========  ===========  ===========
H2 at 20 dBm                    -40.1 dBc    -36.7 dBc    -36.8 dBc    -42.5 dBc
H3 at 20 dBm                    -45.6 dBc    -41.4 dBc    -41.2 dBc    -48.1 dBc
slow-mode ripple spur at ANT    -107.4 dBm   -110.1 dBm   -109.5 dBm   -104.4 dBm
model loss against transistors  0.016 dB     0.022 dB     0.022 dB     0.012 dB
==============================  ===========  ===========  ===========  ===========

The spur limit is -90 dBm. The model's loss agrees with the transistors'
within 0.2 dB at every corner, both taken on the drawn core in the same
run.


9. Noise
========

No noise figure is given. No .noise analysis of the switch has been run,
and ngspice's devices are silent in a transient, so the noise of the
clocked pump at ANT could only be estimated from .noise, which has not been
done. In the on state the switch's noise figure would be set by its loss.

10. Layout
==========

sw_core is drawn by layout/sw_core.tcl in Magic with the kit's device
generators. The four series arms sit around one ANT star with the same
12 um metal 5 strap, each shunt arm sits beside its throw's strap, every
FET has its own p-well and tap ring, and each arm's deep n-well has its tie and clamp.
The core measures 98,245 um2 and is shown below (doc/plots/sw_core.png,
generated by layout/plot_core.py from the built GDS).

.. image:: plots/sw_core.png

The drawn core passes DRC in KLayout and Magic and LVS against its
schematic (signoff/sw_core.toml). The rest of the analog circuit is not
drawn. The sequencer, taken through the kit's stock OpenROAD flow on
sky130hd, is a 62.62 x 62.62 um block of 146 cells, 46 of them taps.
