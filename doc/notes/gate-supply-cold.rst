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
itself: one pnp_05v5 and 24 in parallel, each side fed from VGON through
2.09 Mohm of res_high_po, with 4.6 Mohm from each emitter node to VSS and
205 kohm in series with the 24. An amplifier supplied from VDD compares
the two emitter nodes and drives an NMOS shunt from VGON to VSS. The cell
balances where VGON equals VEB (1 + R_A/R_D) + (R_A/R_1) VT ln 24. R_D sets
the 1.5 times scale above the 1.2 V of a plain cell and R_1 the
temperature slope, which puts the balance at 1.81 V. The parts are listed
below.

============  ==================================================  ===============================
part          device                                              role
============  ==================================================  ===============================
feed          res_high_po, 1 x 35 um, 11.7 kohm at tt             VDD to VGON
cell          1 + 24 pnp_05v5_W3p40L3p40, res_high_po 0.35 um     reference and divider, 1.1 uA
              wide, 2.09 Mohm, 4.6 Mohm and 205 kohm              from VGON
amplifier     pfet_01v8_lvt pair 32/8 um, nfet_01v8 mirror 16/8   0.9 uA from VDD at 1.8 V
              um, res_high_po tail of 0.55 Mohm
compensation  cap_mim_m3_1 15 x 15 um at the shunt gate, and      dominant pole, and lead on the
              8 x 8 um across R_B                                 sense path
shunt         nfet_01v8, 32/1 um                                  VGON to VSS, up to 16 uA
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
above about 100 kHz. Without the 8 x 8 um capacitor across R_B the first
cut (section 5) had 37 degrees of phase margin at 1.98 V and tt, against
71 to 76 degrees with it. These two comparisons are scratch runs of plain
ngspice decks on the same models (folder dev), not signoff runs.

4. Results
----------

Every figure below is from the schematic of gate_supply, run with
``signoff sim CONFIG BENCH --corner CORNER`` from the project's root. The
sign-off corners use signoff/gemthrow.toml. The other corners use a scratch
configuration that includes it and adds each corner at nominal res and cap,
named process, temperature and supply (for example tt_m40_hi is tt at
-40 C and 1.98 V). The whole-circuit runs hold the drawn core from its
merged-finger extraction.

The gate_supply bench gives the levels below at 1.98 V (runs g6lev_CORNER,
for example g6lev_tt_m40_hi, and g6_gate_supply_ff_hot). The clamp current
is that of the shunt alone.

=========  =======  =======  =========  ===========  ================
corner     process  temp     VGON       clamp (uA)   diode clamp VGON
=========  =======  =======  =========  ===========  ================
ff_hot     ff       85 C     1.803 V    15.57        1.763 V
ff_85_hi   ff       85 C     1.804 V    13.20        1.750 V
ff_m40_hi  ff       -40 C    1.802 V    14.48        1.970 V
tt_85_hi   tt       85 C     1.806 V    13.16        1.807 V
tt_27_hi   tt       27 C     1.809 V    13.49        1.921 V
tt_m40_hi  tt       -40 C    1.804 V    14.44        1.977 V
ss_85_hi   ss       85 C     1.808 V    13.11        1.856 V
ss_m40_hi  ss       -40 C    1.806 V    14.39        1.979 V
sf_85_hi   sf       85 C     1.803 V    13.40
sf_m40_hi  sf       -40 C    1.801 V    14.71        1.980 V
fs_85_hi   fs       85 C     1.809 V    12.93
fs_m40_hi  fs       -40 C    1.805 V    14.35        1.956 V
=========  =======  =======  =========  ===========  ================

ff_hot has the low res, so its feed passes more current than ff_85_hi. The
level lies between 1.801 and 1.809 V at every process and temperature. The
same bench also holds VDD at 1.98 V at each sign-off corner's process and
temperature (vgon_hi_v), which gives 1.809, 1.810 and 1.807 V at tt,
ss_hot and ss_cold. At the corners' own supply below the clamp level the
clamp is off, as listed below (runs g6_gate_supply_CORNER and g6lev_CORNER).

==========  =======  =========  ========  ===========  ==============  ================
corner      VDD      VGON       drop      clamp (uA)   block (uA)      diode clamp VGON
==========  =======  =========  ========  ===========  ==============  ================
tt          1.80 V   1.787 V    12.9 mV   0.03         2.23            1.785 V
ss_hot      1.62 V   1.608 V    12.2 mV   0.0002       1.86            1.604 V
ss_cold     1.62 V   1.610 V    9.5 mV    0.0000       1.07            1.620 V
ff_85_lo    1.62 V   1.608 V    11.7 mV   0.0004       2.22            1.569 V
ff_85_mid   1.80 V   1.785 V    15.5 mV   0.17         2.78
==========  =======  =========  ========  ===========  ==============  ================

The diode clamp figures are those of the clean-clone CI run of 1151c7d at
the sign-off corners and of Rail blocks at the crossings of the ranges,
section 3, at ff_85_lo. At 1.8 V, ff and 85 C the clamp is about to act
and takes 0.17 uA.

The start-up bench ramps VDD from 0 V to the corner's supply in 1 us, with
no load, and times VGON into a 1% band about its settled level (runs
g6_gate_supply_startup_CORNER). The loop bench holds VDD at 1.98 and at
1.88 V at the corner's process and temperature, breaks the wire from the
amplifier to the shunt gate by Middlebrook's double injection, and loads
VGON with an estimate of the level shifters' outputs: 4 pF behind 10 kohm
for the on series arm, 2.7 pF behind 3.3 kohm for the three on shunt arms
and 0.5 pF of junctions and wiring (runs g6_gate_supply_loop_CORNER). A
closed copy of the block in the same deck agrees with the broken loop's
operating point within 6 nV.

=====================================  ========  ========  ========  ========
figure                                 tt        ss_hot    ss_cold   ff_hot
=====================================  ========  ========  ========  ========
start-up to 1% (us)                    2.87      3.24      1.96      2.28
highest VGON during start-up (V)       1.787     1.608     1.610     1.874
phase margin at 1.98 V (deg)           54.5      56.8      57.4      52.8
unity gain at 1.98 V (MHz)             0.53      0.42      0.47      0.58
loop gain at DC, 1.98 V (dB)           31.1      30.2      32.0      28.3
clamp current at 1.98 V (uA)           13.5      11.4      12.5      15.6
phase margin at 1.88 V (deg)           77.1      79.8      79.2      74.5
unity gain at 1.88 V (MHz)             0.23      0.18      0.19      0.28
=====================================  ========  ========  ========  ========

The whole circuit with the new block gives the figures below beside the
clean-clone CI run of 1151c7d. The ff_hot column of compression and throws
comes from the final design (runs w6_compression_ff_hot and
w6_throws_ff_hot). The other figures come from runs made before the last
change of section 5, with the 8/1 um shunt and R_A of 2126 um (runs
wc_wakeup_ff_hot, wc_startup_ss_cold, wc_startup_ff_hot, wc_throws_tt,
wc_idle_tt and wc_sparams_tt), where the clamp is off or VGON differs by
4 mV. The throws runs hold the longer slow-mode hold of Regulated rail
level over mismatch, section 9.
The first cut's runs at tt (wake_tt, start_tt) gave 2.46 us of wake-up and
11.7 us of start-up, as before.

==========================================  ==========  ==========  ==========  ==========
figure                                      tt, before  tt, after   ff_hot,     ff_hot,
                                                                    before      after
==========================================  ==========  ==========  ==========  ==========
VGON                                        1.785 V     1.787 V     1.763 V     1.803 V
insertion loss at 2.0 GHz                   1.185 dB    1.185 dB
largest Vgs at 20 dBm                                               1.83 V      1.870 V
largest Vgd at 20 dBm                                               1.89 V      1.912 V
largest Vds at 20 dBm                                               1.39 V      1.391 V
gain change at 20 dBm                                               -0.009 dB   -0.009 dB
least off-FET margin                                                0.67 V      0.670 V
lowest on-arm deep n-well                                           0.62 V      0.621 V
VNEG under the tone                                                 1.66%       1.66%
fast-mode wake-up                                                   2.36 us     2.36 us
slow-mode start-up                                                  11.2 us     11.2 us
VNEG ripple                                                         8.8 mV      8.8 mV
throws routed                               4           4           4           4
VNEG beyond the slow level, throw change    0.99%       0.73%       1.63%       0.78%
recovery within 2%, throw change            1.15 us     1.15 us     1.35 us     1.45 us
VGON droop at a throw change                0.20 V      0.21 V      0.18 V      0.21 V
VGON back within 1%, throw change           1.55 us     1.62 us     1.11 us     1.89 us
slow-mode supply current                    9.8 uA      10.8 uA
==========================================  ==========  ==========  ==========  ==========

At ss_cold the slow-mode start-up is 13.7 us and the ripple 7.9 mV, as in
the CI run. The VGON recovery figures before the change come from the
throws bench on a copy of the tree at e28020c (runs thr_before_tt and
thr_before_ff_hot), since the datasheet does not list them. The overshoot
and recovery of the throw change moved with the throws bench's longer hold,
not with VGON. The largest Vgd at ff_hot is that of the on FETs, 0.109 V
above VGON, and leaves 38 mV of the 1.95 V range. The slow-mode current
rises by 1 uA, the block's own current at 1.8 V less that of the diode
clamp. Run side by side, the wakeup bench at tt took 248 s of CPU time with
the first cut and 262 s with the diode clamp (runs wake_after2_tt and
wake_before2_tt), so the block adds no simulation time.

5. Mismatch
-----------

The first cut had one PNP against eight, an 8/8 um pair, a 4/8 um mirror
and 130 fF at the shunt gate. Its level spread widely over mismatch,
because an offset at the amplifier reaches VGON multiplied by about
R_A/R_1, 16 with ln 8. The gate_supply bench over fixed-seed samples at
ff_hot (`signoff sim signoff/gemthrow.toml gate_supply --corner ff_hot
--samples 32`) gave the spreads below. Each attempt enlarges the pair or the
mirror or both, and the last one also takes 24 PNPs.

=======  ===========================================  ===========  ====================  =================
attempt  amplifier and cell                           samples      VGON at 1.98 V        run
=======  ===========================================  ===========  ====================  =================
1        8/8 um pair, 4/8 um mirror, 1 : 8            8            1.772 to 1.839 V,     gsmm_ff_hot
         (first cut)                                               sigma 22.8 mV
1        as 1                                         32           sigma 33.0 mV         ex_P1
2        pair 32/8 um, mirror 4/8 um                  32           sigma 18.9 mV         ex_P4
3        pair 8/8 um, mirror 16/8 um                  32           sigma 28.7 mV         ex_M4
4        pair 16/8 um, mirror 8/8 um                  32           sigma 23.2 mV         ex_E4
5        pair 32/8 um, mirror 16/8 um                 32           sigma 16.1 mV         mm32_4x
6        as 5, 1 : 24 and R_1 of 205 kohm             32           1.792 to 1.833 V,     mm32_n24
                                                                   sigma 10.6 mV
=======  ===========================================  ===========  ====================  =================

The pair sets about three quarters of the variance and the mirror the
rest, and the resistors and PNPs little. A pair of 16 times the first
area would put some 8 pF on the cell's 2 Mohm nodes, so the offset gain was
lowered instead, by taking ln 24 in place of ln 8 with R_1 scaled to keep
the temperature slope. At 1 : 24 the level moved from 1.811 to 1.809 V at
tt and 1.98 V, and the PVT table of section 4 is of the final design.

The larger pair slows the amplifier. With the 4 times pair and the first
cut's 130 fF the loop had 44.6 degrees of margin at tt (run loopA_tt), and
with 1 : 24 and 250 fF (11 x 11 um) 40.6 to 43.6 degrees (runs
gate_supply_loop4_CORNER). With 250 fF and the 4 times pair at 1 : 8, a
supply ramp at ss_cold let the shunt turn on while the sense nodes lagged
and pull VGON down to 0.92 V at 3.5 us, and the start-up took 4.75 us
(run gate_supply_startup2_ss_cold). 340 fF at 1 : 24 gave 48.5 degrees at
tt and 4.69 us at ss_cold (scratch run ex_C13). With 460 fF (15 x 15 um)
the margin is 55 to 59 degrees and the start-up 2.0 to 3.2 us (section 4).

A review of the block after attempt 6 ran it at fs, 85 C and 1.98 V,
which no table above held. There the level was 1.826 V, and one of 8
samples 1.848 V, because the 8/1 um shunt of the first cut needed 0.67 V
of gate and left the amplifier's output device 0.19 V of drain to source.
The loop gain at DC was 11 dB against 22 to 30 dB elsewhere. A 32/1 um
shunt works on about 0.1 V less gate (0.56 V at ff_hot), and R_A was
lengthened from 2126 to 2138 um to bring the level back up by 6 mV. At fs,
85 C and 1.98 V the level is then 1.809 V and 1.793 to 1.835 V over the 8
samples (run g6mm_fs_85_hi), and the phase margin 52.8 to 57.4 degrees at
the sign-off corners (section 4).

The project row gate_supply_high_mismatch holds VGON at 1.98 V under
1.84 V in each of 8 fixed-seed samples at tt and ff_hot. The final design
gives 1.792 to 1.835 V at tt and 1.787 to 1.830 V at ff_hot (runs g6mm_tt
and g6mm_ff_hot). Over 32 samples at tt with the 8/1 um shunt, the drop
with the clamp off at 1.8 V stayed between 12.5 and 20.1 mV (run mm5_tt,
against 20 mV on the nominal row gate_supply_off), so a part whose clamp
sits low starts to take current at the top of the typical supply.

6. Limits
---------

A sigma of 10.6 mV puts 3 sigma at 1.84 V, where the on FETs would reach
1.95 V at ff_hot and 20 dBm. A wider margin needs a larger pair on lower
impedance cell nodes or a trim.

The clamp is slow to engage from off. Below the clamp level the amplifier
holds the shunt gate near 0 V, and it must slew to about 0.56 V on 0.3 to
0.9 uA of tail current into about 0.5 pF, while the feed charges VGON with
a time constant of 0.23 us. The review of the block ran supply steps from
1.62 to 1.98 V with VGON otherwise unloaded (scratch bench rev_steps,
schematic, 8/1 um shunt). With edges of 10 ns to 1 us VGON peaked at 1.960
to 1.966 V at tt, ss_cold, ff_hot and fs at 85 C, above 1.95 V for 0.6 to
1.9 us, and the 32/1 um shunt leaves the peak at 1.959 to 1.963 V (runs
sh_32/steps_tt and sh_32/steps_ff_hot, before R_A was lengthened). A 10 us edge peaks at 1.87 to
1.95 V, and a step from 1.80 to 1.98 V at 1.93 V. For the same reason VGON
rises to 1.874 V during the start-up bench's 1 us ramp at ff_hot before the
shunt takes it, a 10 ns ramp from 0 V lets the shunt pull VGON down to
1.05 V before it settles, and after a throw change with the clamp engaged
VGON rises about 50 mV above its level (1.852 V at ff_hot, scratch bench
rev_throw, run sh_32/throw_ff_hot). The throws bench's tone comes 2.4 us
after each change, when VGON has settled, and no row covers a supply step.
A fix would hold the shunt gate just below conduction while the clamp is
off, for example from a replica of the shunt, or give the amplifier more
current at its output. It has not been made, and the case stands in
signoff/pending (gate_supply_transient).

After a throw change at ff_hot in the whole circuit VGON droops 0.21 V and
takes 1.89 us to return within 1%, against 1.11 us with the diode clamp,
because the shunt must first let go of the rail and then take it again.

The cell and the tail hold about 14 400 um of res_high_po, 0.35 um wide,
beside the 25 PNPs and the decoupling. The block is not drawn.
