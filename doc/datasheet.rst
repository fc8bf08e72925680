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
EN                            in         CMOS            enables the pump; low stops it, and VNEG then returns to VSS through the sense divider's 2.4 Mohm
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

Every figure in this section comes from the spec check of ``signoff run
signoff/gemthrow.toml`` in the clean-clone CI run of commit 008b28f unless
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
insertion loss at 2.0 GHz, worst throw          1.179 dB     at most 1.2     extracted
isolation to an off throw at 2.0 GHz            32.3 dB      at least 25     extracted
return loss at ANT, 0.5 to 3 GHz                9.26 dB      at least 10     extracted
gain change at 20 dBm, 1.9 GHz                  -0.004 dB    within 0.1      extracted
input P0.1dB at 1.9 GHz                         24.4 dBm     at least 24     model
H2 at 20 dBm, 1.9 GHz                           -47.0 dBc                    extracted
H3 at 20 dBm, 1.9 GHz                           -57.7 dBc                    extracted
fast-mode wake-up                               2.46 us      at most 5       extracted
slow-mode start-up from supply ramp             11.7 us      at most 25      extracted
VNEG in slow mode                               -0.98 V                      extracted
VNEG ripple in slow mode                        8.7 mV       at most 50      extracted
slow-mode supply current                        13.7 uA      at most 60      extracted
==============================================  ===========  ==============  =========

Return loss misses its limit at tt, and loss meets it with 0.021 dB to
spare.

4.2 Over corners
----------------

The table below gives the same parameters at every sign-off corner.

=====================================  ==========  ==========  ==========  ==========  ===========
parameter                              tt          ss_hot      ss_cold     ff_hot      limit
=====================================  ==========  ==========  ==========  ==========  ===========
insertion loss at 2.0 GHz              1.179 dB    1.369 dB    1.168 dB    1.242 dB    at most 1.2
isolation at 2.0 GHz                   32.3 dB     31.0 dB     32.0 dB     32.1 dB     at least 25
return loss, 0.5 to 3 GHz              9.26 dB     8.51 dB     8.64 dB     9.88 dB     at least 10
shunt capacitance on the path          712 fF      780 fF      787 fF      640 fF
gain change at 20 dBm                  -0.004 dB   -0.009 dB   -0.000 dB   -0.009 dB   within 0.1
input P0.1dB (model)                   24.4 dBm    24.0 dBm    23.8 dBm    25.0 dBm    at least 24
fast-mode wake-up                      2.46 us     2.45 us     2.95 us     2.36 us     at most 5
slow-mode start-up                     11.7 us     14.2 us     15.3 us     11.2 us     at most 25
VNEG in slow mode                      -0.98 V     -0.88 V     -0.88 V     -1.08 V
VNEG ripple                            8.7 mV      7.6 mV      7.7 mV      8.8 mV      at most 50
on-gate level VGON                     1.804 V     1.802 V     1.804 V     1.809 V
throws routed                          4           4           4           4           4
=====================================  ==========  ==========  ==========  ==========  ===========

Loss misses 1.2 dB at ss_hot and ff_hot, and return loss misses 10 dB at
every corner. With VGON regulated near 1.80 V at 1.62 V, loss is 0.081 dB
lower at ss_hot and 0.061 dB lower at ss_cold than with VGON at 1.61 V
(1.450 and 1.229 dB in the clean-clone CI run of 531ed10). On the schematic core the same rows read 0.85 to
1.10 dB and 10.83 to 12.07 dB (clean-clone CI run of cc913c2). The drawn
core adds the licon contact resistance of its fingers and about 220 fF at
ANT, and a trade of the series width on the extraction did not meet both
rows. Every throw is routed at every corner and in all 8 mismatch samples
at ss_cold.

4.3 On-gate supply
------------------

VGON comes from a clocked doubler gated once each CLK cycle by a comparator
behind a bandgap cell hung from VGON. The on-gate supply alone
(gate_supply, gate_supply_events, gate_supply_startup and gate_supply_loop
benches of the same run, schematic) gives the figures below. Each level is
the mean over 8 us of the doubler's limit cycle, at VDD of 1.62, 1.80 and
1.98 V and the corner's process and temperature. The clamp loop is measured
with a 12 uA bench source feeding VGON, because the doubler cannot sit in
an AC analysis.

=====================================  ==========  ==========  ==========  ==========  ==============
parameter                              tt          ss_hot      ss_cold     ff_hot      limit
=====================================  ==========  ==========  ==========  ==========  ==============
VGON, lowest and highest, 3 supplies   1.798,      1.793,      1.779,      1.787,      1.78 to 1.83
                                       1.819 V     1.815 V     1.808 V     1.805 V
VGON with VDD at 1.98 V                1.810 V     1.815 V     1.800 V     1.805 V     at most 1.84
ripple over 30 us, worst of 3 supplies 25.2 mV     54.7 mV     27.5 mV     48.1 mV     at most 7
highest VGON over supply steps         1.815 V     1.816 V     1.814 V     1.824 V     at most 1.84
highest VGON after a 12 pC draw        1.826 V     1.798 V     1.810 V     1.822 V     at most 1.84
back within 2% after the draw          0.66 us     0.96 us     0.67 us     0.56 us     at most 2
block current at 1.80 V                5.72 uA     5.87 uA     2.96 uA     7.56 uA     at most 5 (tt)
start-up from a 1 us ramp, to 1%       11.6 us     20.7 us     16.2 us     8.2 us      at most 5
VGON after a 20 us dropout             1.820 V     1.800 V     1.808 V     1.805 V     at least 1.78
restart after that dropout, to 1%      11.9 us     28.9 us     16.2 us     8.1 us      at most 5
clamp loop phase margin                75.4 deg    74.7 deg    81.3 deg    70.6 deg    at least 45
clamp loop unity-gain frequency        0.127 MHz   0.104 MHz   0.132 MHz   0.130 MHz   at least 0.1
=====================================  ==========  ==========  ==========  ==========  ==============

The ripple is read over 30 us at each supply, two periods of the run
timer that fires a boost event when the small doubler has run for many
cycles in a row. At 1.62 V at ss_hot and ff_hot the small doubler cannot
carry the load and the timer fires (doc/notes/gate-supply-doubler.rst,
section 4). The dropout figures come from the gate_supply_restart bench,
in which VDD falls to 0 V for 20 us with VGON emptied and returns in 1 us;
the VGON level is the mean over the last 8 us of 37 us. Over 8 fixed-seed
mismatch samples at tt and at ff_hot the level spans 1.757 to 1.848 V, with
10 of the 16 samples below 1.78 V or above 1.83 V at some supply. The
ripple, the supply current, the start-up and restart times, the level over
mismatch and the 1.779 V at ss_cold miss their limits and are listed open.
In the whole circuit VGON is back within 2% of its level 0.66 to 0.85 us
after a throw change (throws bench, section 7). Held at 1.84 V, VGON leaves
every on FET within the 1.95 V range at 20 dBm (1.9465 V gate to drain at
ff_hot, extracted core, run sim-hchg-vgonhigh-ff_hot,
doc/notes/vgon-ceiling.rst).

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
largest Vgs                  1.86 V      1.86 V      1.85 V      1.87 V
largest Vgd                  1.90 V      1.91 V      1.89 V      1.91 V
largest Vds                  1.44 V      1.44 V      1.47 V      1.39 V
least off-FET margin         0.57 V      0.50 V      0.48 V      0.67 V
lowest on-arm deep n-well    0.40 V      0.23 V      0.18 V      0.62 V
===========================  ==========  ==========  ==========  ==========

The margin is the least distance of an off FET's gate-source voltage below
a 0.4 V threshold at the trough of the tone. The model bench reads the
same arm of the drawn core in small signal at 1.9 GHz and puts 38.7, 40.1,
39.8 and 37.2% on FET 1 at tt, ss_hot, ss_cold and ff_hot, within 0.1 point
of the table, with a least margin at 20 dBm of 0.549, 0.478, 0.451 and
0.649 V (model bench of the same run). The on FETs' gate-source and
gate-drain voltages at ss_hot and ss_cold rose by about 0.19 V against the
CI run of 531ed10, because VGON now sits near 1.80 V there instead of
1.61 V. The lowest on-arm deep n-well is
the least level that the well clamp holds over the last 10 periods.

6. Supply current
=================

The supply current in each mode is listed below, with no RF applied. The
slow-mode figure is the mean over whole regulation cycles (idle bench, run
at tt and ff_hot). The wake-up figure is the mean from EN to the instant
every gate is within 5% of its level, from VNEG at 0 V, and the fast-mode
figure the mean once awake with FAST still high (wakeup bench). Every
figure comes from the clean-clone CI run of 008b28f, with the on-gate
doubler running from CLK.

===========================  ==========  ==========  ==========  ==========
mode                         tt          ss_hot      ss_cold     ff_hot
===========================  ==========  ==========  ==========  ==========
slow mode, settled           13.7 uA                             21.7 uA
fast mode, while waking      65.3 uA     64.9 uA     53.4 uA     73.3 uA
fast mode, awake             13.2 uA     11.7 uA     10.4 uA     22.3 uA
===========================  ==========  ==========  ==========  ==========

Once VNEG is within the coarse threshold, fast mode runs slice 0 alone, so
its settled current stays within 0.6 uA of the slow-mode figure at tt and
ff_hot. How each figure splits between the blocks was not measured; the
on-gate supply alone draws 5.72 uA at tt and 7.56 uA at ff_hot (section
4.3).

7. Wake-up and throw change
===========================

Fast-mode wake-up is timed from EN until every switch gate is within 5% of
its slow-mode level, from VNEG at 0, -0.4 and -0.8 V, against a slow-mode
run in the same deck. A throw change in slow mode is followed by BOOST for
16 cycles after the make, and VNEG must stay within 5% beyond the
slow-mode level and return within 2% of it within 2 us. The figures come
from the clean-clone CI run of 008b28f. The wakeup bench starts VGON at
1.80 V, since the on-gate supply runs from CLK whatever EN, and the throws
bench at 1.84 V, because the reset state turns the shunt arms on about
5 ns into the run and their gates take about 6 pC from the reservoir
(doc/notes/throws-vgon-start.rst). They are listed below.

=======================================  ==========  ==========  ==========  ==========
figure                                   tt          ss_hot      ss_cold     ff_hot
=======================================  ==========  ==========  ==========  ==========
wake-up, worst of three starts           2.46 us     2.45 us     2.95 us     2.36 us
VNEG beyond the slow level while waking  1.58%       2.34%       2.04%       1.01%
VNEG past the slow level, throw change   0.81%       1.08%       0.92%       0.90%
recovery within 2%, throw change         1.25 us     1.15 us     1.25 us     1.45 us
break to make                            302 ns      299 ns      302 ns      302 ns
VGON droop at a throw change             0.042 V     0.043 V     0.038 V     0.051 V
VGON back within 2%, throw change        0.75 us     0.77 us     0.66 us     0.85 us
=======================================  ==========  ==========  ==========  ==========

VNEG during wake-up in fast mode at each corner is plotted below
(doc/plots/vneg_wakeup.png).

.. image:: plots/vneg_wakeup.png

VNEG over four throw changes in slow mode is plotted below
(doc/plots/vneg_throws.png).

.. image:: plots/vneg_throws.png

Over 8 fixed-seed mismatch samples at ff_hot, with the earlier throws
deck, every throw was routed, overshoot stayed at or below 1.32% and
recovery at or below 1.45 us (run thr38_ff_hot). With the gate charge of
series arms 1.4 times wider added to the present core, one of those samples
recovers in 2.05 us (run sim-hchg-scaled-mc-ff_hot, doc/notes/throw-charge.rst,
listed open).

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
between 50 ohm ports with the on gates at the level of the model's own
gate_supply deck, while the transistor points also include the wires (plots
from the clean-clone CI run of 008b28f).

.. image:: plots/gain.png

The harmonics and the ripple spur from the model are listed below (model
bench of the same run). They are model figures. The compression bench's harmonics (section 4.1) are 9 to
12 dB lower than the model's, which therefore bounds them.

==============================  ===========  ===========  ===========  ===========
model figure                    tt           ss_hot       ss_cold      ff_hot
==============================  ===========  ===========  ===========  ===========
H2 at 20 dBm                    -40.1 dBc    -36.8 dBc    -36.8 dBc    -42.5 dBc
H3 at 20 dBm                    -45.6 dBc    -41.6 dBc    -41.3 dBc    -48.1 dBc
ripple spur at ANT from VNEG    -107.4 dBm   -110.1 dBm   -109.6 dBm   -104.4 dBm
ripple spur at ANT from VGON    -117.9 dBm   -112.6 dBm   -111.9 dBm   -120.7 dBm
model loss against transistors  0.016 dB     0.023 dB     0.023 dB     0.012 dB
==============================  ===========  ===========  ===========  ===========

The spur limit is -90 dBm, and the row takes the larger of the two spurs.
VGON's spur comes from the largest line of VGON's spectrum in the model's
own gate_supply deck (1.1 to 1.5 mV at 0.5 to 1.25 MHz), times the coupling
of the four on gates to ANT. The events bench's larger ripple at the other
supplies and over 30 us is not in it. The model's loss agrees with the
transistors' within 0.2 dB at every corner, both taken on the drawn core in
the same run.

The idle bench also takes the FFT of V(ANT) into 50 ohm from 1 to 100 MHz,
with throw 1 connected in slow mode, over the last 60 CLK periods of 8 us
(flat-top window), which holds both rails' ripple as the circuit makes it.
Its largest line is a transistor figure, extracted core, from the same run.

==============================  ==========================  ==========================  ===========
figure                          tt                          ff_hot                      limit
==============================  ==========================  ==========================  ===========
largest line of V(ANT)          -105.12 dBm at 1.343 MHz    -105.43 dBm at 2.076 MHz    at most -90
==============================  ==========================  ==========================  ===========

At tt the line lies 2.3 dB above the model's VNEG spur (doc/notes/ant-spur-fft.rst).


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
