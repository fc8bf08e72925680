On-gate supply at high supply and low temperature
=================================================

1. Failure
----------

At 1.98 V the on-gate clamp of gate_supply holds VGON below VDD only when
it is hot. The gate_supply bench (gate_supply alone, no load, schematic,
`signoff sim CONFIG gate_supply --corner CORNER` with the scratch corners of
crossings.rst) gives the levels below for the clamp of two 240/1 um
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

The clamp was two diode-connected pfet_g5v0d10v5 in subthreshold, and VGON
was VDD less the clamp current through the 11.7 kohm feed. The clamp's knee
had no reference, so it follows the threshold, which rises by a few tenths
of a volt from 85 C to -40 C and with the slow process. Tripling the width
moves the knee by only a subthreshold slope times ln 3, so it lowered VGON
by 58 to 95 mV at 85 C, 32 mV at tt and 27 C, and 0 to 14 mV at -40 C.
There the clamp draws 0.02 to 2.1 uA at 1.98 V, and VGON stays within
25 mV of VDD.

3. Fix
------

The diode pair is replaced by a referenced shunt clamp. The feed resistor
and the 20 pF of decoupling stay. A Kuijk bandgap cell hangs from VGON
itself: one pnp_05v5 and eight in parallel, each side fed from VGON through
2.1 Mohm of res_high_po, with 4.6 Mohm from each emitter node to VSS and
134 kohm in series with the eight. An amplifier supplied from VDD compares
the two emitter nodes and drives an NMOS shunt from VGON to VSS. The cell
balances where VGON equals VEB (1 + R_A/R_D) + (R_A/R_1) VT ln 8. R_D sets
the 1.5 times scale above the 1.2 V of a plain cell and R_1 the
temperature slope, which puts the balance at 1.81 V. The parts are listed
below.

============  ==================================================  ===============================
part          device                                              role
============  ==================================================  ===============================
feed          res_high_po, 1 x 35 um, 11.7 kohm at tt             VDD to VGON
cell          1 + 8 pnp_05v5_W3p40L3p40, res_high_po 0.35 um      reference and divider, 1.1 uA
              wide, 2.1 Mohm, 4.6 Mohm and 134 kohm               from VGON
amplifier     pfet_01v8_lvt pair 8/8 um, nfet_01v8 mirror 4/8     0.9 uA from VDD at 1.8 V
              um, res_high_po tail of 0.55 Mohm
compensation  cap_mim_m3_1 8 x 8 um at the shunt gate, and        dominant pole, and lead on the
              8 x 8 um across R_B                                 sense path
shunt         nfet_01v8, 8/1 um                                   VGON to VSS, up to 15 uA
decoupling    4 x cap_mim_m3_1, 50 x 50 um, 20 pF                 VGON to VSS
============  ==================================================  ===============================

The cell serves as reference and divider at once. A separate bandgap would
need an amplifier and a start-up circuit of its own, and a divider from
VGON on top of its current. Here the cell's 1.1 uA is all that VGON feeds
below the clamp level. The cell has no zero-current state to leave,
because VGON is driven by the feed and not by the loop. Below the balance
the emitter of the single device sits above the node over R_1, so the
amplifier holds the shunt off.

The clamp level was set to 1.81 V rather than the 1.85 V of the first
estimate. On the drawn core the on FETs reach VGON plus 0.11 to 0.13 V
gate to drain at ff_hot and 20 dBm (On-gate supply below VDD at high
supply, section 6, and the compression run below), against the 0.05 to
0.08 V of the schematic core. At 1.83 V they would reach about 1.94 to
1.96 V. The input pair is 8 um long because twice the gain of 4 um took 6
to 13 mV off the level at 1.98 V and left VGON at tt and 1.8 V clear of
the clamp.

The cell's long resistors delay the node over R_1 by their own capacitance
above about 100 kHz. Without the 8 x 8 um capacitor across R_B the loop
had 37 degrees of phase margin at 1.98 V and tt, against 71 to 76 degrees
with it. These two comparisons are scratch runs of plain ngspice decks on
the same models (folder dev), not signoff runs.

4. Results
----------

Every figure below is from the schematic of gate_supply, run with
``signoff sim CONFIG BENCH --corner CORNER`` from the project's root on
branch h-gate. The sign-off corners use signoff/gemthrow.toml. The other
corners use a scratch configuration that includes it and adds each corner
at nominal res and cap, named process, temperature and supply (for example
tt_m40_hi is tt at -40 C and 1.98 V). The whole-circuit runs hold the drawn
core from its merged-finger extraction.

The gate_supply bench gives the levels below at 1.98 V (runs rgs_CORNER,
for example rgs_tt_27_hi). The clamp current is that of the shunt alone.

=========  =======  =======  =========  ===========  ================
corner     process  temp     VGON       clamp (uA)   diode clamp VGON
=========  =======  =======  =========  ===========  ================
ff_hot     ff       85 C     1.807 V    15.28        1.763 V
ff_85_hi   ff       85 C     1.807 V    12.99        1.750 V
ff_m40_hi  ff       -40 C    1.804 V    14.32        1.970 V
tt_85_hi   tt       85 C     1.808 V    13.03        1.807 V
tt_27_hi   tt       27 C     1.810 V    13.38        1.921 V
tt_m40_hi  tt       -40 C    1.806 V    14.29        1.977 V
ss_85_hi   ss       85 C     1.810 V    13.01        1.856 V
ss_m40_hi  ss       -40 C    1.808 V    14.24        1.979 V
sf_m40_hi  sf       -40 C    1.803 V    14.53        1.980 V
fs_m40_hi  fs       -40 C    1.806 V    14.21        1.956 V
=========  =======  =======  =========  ===========  ================

ff_hot has the low res, so its feed passes more current than ff_85_hi. The
level lies between 1.803 and 1.810 V at every process and temperature. The
same bench also holds VDD at 1.98 V at each sign-off corner's process and
temperature (vgon_hi_v), which gives 1.810, 1.811 and 1.809 V at tt,
ss_hot and ss_cold. At the corners' own supply below the clamp level the
clamp is off, as listed below.

==========  =======  =========  ========  ===========  ==============  ================
corner      VDD      VGON       drop      clamp (uA)   block (uA)      diode clamp VGON
==========  =======  =========  ========  ===========  ==============  ================
tt          1.80 V   1.786 V    13.9 mV   0.12         2.15            1.785 V
ss_hot      1.62 V   1.608 V    12.1 mV   0.0001       1.70            1.604 V
ss_cold     1.62 V   1.611 V    9.5 mV    0.0000       0.97            1.620 V
ff_85_lo    1.62 V   1.608 V    11.6 mV   0.0003       2.02            1.569 V
ff_85_mid   1.80 V   1.781 V    18.9 mV   0.45         2.86
==========  =======  =========  ========  ===========  ==============  ================

The diode clamp figures are those of the clean-clone CI run of 1151c7d at
the sign-off corners and of Rail blocks at the crossings of the ranges,
section 3, at ff_85_lo. At 1.8 V, ff and
85 C the clamp is about to act and takes 0.45 uA.

The start-up bench ramps VDD from 0 V to the corner's supply in 1 us, with
no load, and times VGON into a 1% band about its settled level (runs
su_CORNER). The loop bench holds VDD at 1.98 and at 1.88 V at the corner's
process and temperature, breaks the wire from the amplifier to the shunt
gate by Middlebrook's double injection, and loads VGON with an estimate of
the level shifters' outputs: 4 pF behind 10 kohm for the on series arm,
2.7 pF behind 3.3 kohm for the three on shunt arms and 0.5 pF of
junctions and wiring (runs loop_CORNER). A closed copy of the block in the
same deck agrees with the broken loop's operating point within 10 nV.

=====================================  ========  ========  ========  ========
figure                                 tt        ss_hot    ss_cold   ff_hot
=====================================  ========  ========  ========  ========
start-up to 1% (us)                    3.32      2.64      2.59      2.39
phase margin at 1.98 V (deg)           72.2      72.7      71.5      75.9
unity gain at 1.98 V (MHz)             0.75      0.62      0.70      0.79
loop gain at DC, 1.98 V (dB)           26.1      25.2      27.8      20.5
clamp current at 1.98 V (uA)           13.4      11.4      12.4      15.3
phase margin at 1.88 V (deg)           89.9      91.6      90.3      91.0
unity gain at 1.88 V (MHz)             0.33      0.26      0.28      0.38
=====================================  ========  ========  ========  ========

The whole circuit with the new block gives the figures below beside the
clean-clone CI run of 1151c7d (runs comp_ff_hot, wake_tt, wake_ff_hot,
start_tt, start_ff_hot, thr_tt, thr_ff_hot, idle_tt and sp_tt).

==========================================  ==========  ==========  ==========  ==========
figure                                      tt, before  tt, after   ff_hot,     ff_hot,
                                                                    before      after
==========================================  ==========  ==========  ==========  ==========
VGON                                        1.785 V     1.787 V     1.763 V     1.806 V
insertion loss at 2.0 GHz                   1.185 dB    1.185 dB
largest Vgs at 20 dBm                                               1.83 V      1.873 V
largest Vgd at 20 dBm                                               1.89 V      1.915 V
largest Vds at 20 dBm                                               1.39 V      1.391 V
gain change at 20 dBm                                               -0.009 dB   -0.009 dB
least off-FET margin                                                0.67 V      0.670 V
lowest on-arm deep n-well                                           0.62 V      0.621 V
VNEG under the tone                                                 1.66%       1.66%
fast-mode wake-up                           2.46 us     2.46 us     2.36 us     2.36 us
slow-mode start-up                          11.7 us     11.7 us     11.2 us     11.2 us
VNEG ripple                                 8.7 mV      8.7 mV      8.8 mV      8.8 mV
throws routed                               4           4           4           4
VNEG beyond the slow level, throw change    0.99%       0.99%       1.63%       1.70%
recovery within 2%, throw change            1.15 us     1.15 us     1.35 us     1.35 us
VGON droop at a throw change                0.20 V      0.21 V      0.18 V      0.21 V
VGON back within 1%, throw change           1.55 us     1.62 us     1.11 us     1.75 us
slow-mode supply current                    9.8 uA      10.7 uA
==========================================  ==========  ==========  ==========  ==========

The VGON recovery figures before the change come from the throws bench on
a copy of the tree at e28020c (runs thr_before_tt and thr_before_ff_hot),
since the datasheet does not list them. The largest Vgd at ff_hot is that
of the on FETs, 0.109 V above VGON, and leaves 35 mV of the 1.95 V range.
The slow-mode current rises by 0.9 uA, the block's own current at 1.8 V
less that of the diode clamp. Run side by side, the wakeup bench at tt took
248 s of CPU time with the new block and 262 s with the diode clamp (runs
wake_after2_tt and wake_before2_tt), so the block adds no simulation time.

5. Limits
---------

The level has not been run over mismatch. By hand analysis of the cell's
division, each millivolt of amplifier offset moves the level by about
17 mV, so a mismatch run of the gate_supply bench at ff_hot is the next
record to make.

The capacitor across R_B makes the clamp answer the rate of rise of VGON
as well as its level. While VDD ramps, the shunt turns on early and VGON
takes 2.4 to 3.3 us to settle, against a feed time constant of 0.23 us.
After a throw change VGON droops 0.21 V rather than 0.18 to 0.20 V, and at
ff_hot it takes 1.75 us instead of 1.11 us to return within 1%, because the
shunt must first let go of the rail and then take it again.

The cell and the tail hold 14 400 um of res_high_po, 0.35 um wide, beside
the 9 PNPs and the decoupling. The block is not drawn.
