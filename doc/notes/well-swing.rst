Deep n-well swing at 20 dBm
===========================

1. Well bias
------------

Each arm's deep n-well (W) is tied to VDD through RW, a res_high_po of
0.35 x 50 um (about 50.7 kohm), and is clamped from VDD by MW, an
nfet_g5v0d10v5 of 5/0.5 um with drain and gate on VDD, source on W and body
on the substrate. At 1.9 GHz RW is open, so the well sits on a capacitive
divider between the p-well to deep n-well junctions of the arm's bodies and
the deep n-well to substrate junction, both held in sw_wells. The bodies
follow the RF through their source and drain junctions, so the well is
bootstrapped and the p-well junctions load the path only in series with the
junction to the substrate.

The on series arm's bodies carry the whole through swing, about 3.2 V peak
at 20 dBm. Worked by hand from the kit's junction cards at the sw_wells
sizes, the four p-well junctions give about 460 fF and the deep n-well
junction about 250 fF at the tt bias, so the well follows roughly 0.6 of the path swing.
RW carries no DC current while both junctions are reverse biased, so
without the clamp the well's mean stays at VDD and its trough falls by the
whole swing amplitude. An off series arm's bodies see only the share of
its upper FETs, and the shunt arms of the off throws sit on a grounded
throw, so their wells swing far less.

MW is off at DC and in the AC analyses, because its gate and drain sit at
VDD and RW holds its source there. Under a large tone it conducts at every
trough that falls more than a threshold below VDD, so it restores the
well's trough to about VDD less one threshold and lifts the mean instead.
RW then carries about 10 uA at 20 dBm, which MW draws from VDD and RW
returns to it, and after the tone the well settles back to VDD through RW
with a time constant of about 35 ns. The well peaks near 4.1 V at tt and
4.4 V at ff_hot (twice its mean less its trough), which leaves MW about
2.4 V from gate to source, inside the range of the 5 V device. The
junctions of MW's own source count with the deep n-well junction, and MW
has a p-tap of its own for latch-up rule LU.2.

2. Swing before the clamp
-------------------------

The table below gives the lowest voltage of each kind of well over the last
10 periods of the 20 dBm tone, with RW alone (compression, extracted core,
the committed deck, which now prints every well's lowest and mean level).

==========================  ==========  ===========  ============  ===========
well                        tt          ss_hot       ss_cold       ff_hot
==========================  ==========  ===========  ============  ===========
on series arm (s1)          0.009 V     -0.118 V     -0.165 V      0.168 V
off series arms (s2 to s4)  0.996 V     0.818 V      0.830 V       1.138 V
off shunt arm (h1)          1.439 V     1.274 V      1.257 V       1.617 V
on shunt arms (h2 to h4)    1.782 V     1.599 V      1.601 V       1.961 V
mean of the on series arm   1.797 V     1.620 V      1.620 V       1.975 V
run                         cx_tt_r0    cx_sshot_r0  cx_sscold_r0  cx_ffhot_r0
==========================  ==========  ===========  ============  ===========

The on arm's well swings by about 1.8 V around VDD, so at 1.62 V its
junction to the substrate is forward biased by up to 0.17 V at the troughs.

3. Attempts
-----------

Every attempt was simulated on a scratch copy of the signoff run's deck and
cells (compression and sparams, extracted core), with the attempt written
into the scratch cells only. The target was a lowest well voltage of at
least a few tenths of a volt at every corner, with loss, isolation, return
loss and compression no worse than before.

Attempt 1, 300 fF from each series well to VSS (run a1_cap300_comp_sshot)
    The capacitor takes the well's swing down, so the on arm's lowest well
    voltage rose to 0.270 V at ss_hot. The well is then nearly grounded at
    RF and the p-well junctions load the path: the small-tone gain fell
    from -1.408 dB to -1.493 dB, and the gain change at 20 dBm went from
    -0.039 dB to -0.043 dB. Rejected for the loss.

Attempt 2, MW of 5/0.5 um from VDD to each well (runs a2_clamp5_*)
    Met every figure (table below) and was taken.

Attempt 3, a native nfet_05v0_nvt of 5/0.9 um in place of MW (run a3_nvt5_comp_sshot)
    The native device clamps a threshold of about 0.3 V below VDD, so the
    on arm's lowest well voltage reached 0.821 V at ss_hot and the gain
    change -0.002 dB. It also conducts at the troughs of the off series
    arms' wells and pumps them up through the whole tone (mean 1.91 V at
    the end), and the off-arm gates then drifted by 16.5 mV per 100 ns
    against a bound of 20 mV (3.5 mV before). ff_hot already reads 19.0 mV
    without a clamp, so the native clamp was not taken.

The table below compares attempt 2 with the core before it (extracted
core, scratch cells).

================================  ============  ============  ============
figure                            tt            ss_hot        ss_cold
================================  ============  ============  ============
lowest on-arm well, before        0.009 V       -0.118 V      -0.165 V
lowest on-arm well, attempt 2     0.545 V       0.386 V       0.335 V
mean on-arm well, attempt 2       2.367 V       2.178 V       2.151 V
lowest off-arm well, attempt 2    1.001 V       0.822 V       0.834 V
gain change at 20 dBm, before     -0.0189 dB    -0.0385 dB    -0.0220 dB
gain change at 20 dBm, attempt 2  -0.0063 dB    -0.0169 dB    -0.0050 dB
small-tone gain, before           -1.1290 dB    -1.4081 dB    -1.1513 dB
small-tone gain, attempt 2        -1.1300 dB    -1.4093 dB    -1.1524 dB
off-arm gate drift, attempt 2     2.9 mV        3.3 mV        4.7 mV
================================  ============  ============  ============

The sparams bench at ss_hot with attempt 2 (run a2_clamp5_sp_sshot) read
1.4647 dB loss, 31.79 dB isolation and 8.268 dB return loss, against
1.4634 dB, 31.76 dB and 8.281 dB before (run sp_sshot). MW's source
junction and gate overlap add a little capacitance from each well to
ground, which takes back some of the bootstrap (1.5 fF more on the path).

4. Drawn core with the clamp
----------------------------

MW is drawn left of RW in every arm with its own p-tap, and
layout/merge_fingers.py names it xs1.xmw and so on. sw_wells is unchanged,
because the clamp's junctions belong to the device. After
``make netlists layout extracted``, ``signoff run signoff/sw_core.toml``
ended SIGNOFF PASS: DRC and LVS clean, and core_loss at 0.985, 1.182,
1.000 and 1.065 dB at tt, ss_hot, ss_cold and ff_hot, as before the clamp.
The table below gives the compression bench on the drawn core with the
clamp (extracted core, committed deck).

==========================  ==========  ===========  ============  ===========
figure                      tt          ss_hot       ss_cold       ff_hot
==========================  ==========  ===========  ============  ===========
lowest on-arm well          0.468 V     0.292 V      0.238 V       0.690 V
mean on-arm well            2.287 V     2.079 V      2.050 V       2.525 V
lowest off series well      1.000 V     0.820 V      0.832 V       1.146 V
lowest off shunt well       1.440 V     1.273 V      1.257 V       1.618 V
comp_20dbm_db               -0.0078     -0.0204      -0.0080       -0.0134
comp_20dbm_db, before       -0.0189     -0.0385      -0.0220       -0.0236
gain_small_db               -1.1302     -1.4095      -1.1526       -1.2183
off-arm gate drift          2.5 mV      3.2 mV       5.0 mV        18.2 mV
off-arm gate drift, before  4.4 mV      3.5 mV       4.1 mV        19.0 mV
vgd_max_v                   1.885       1.714        1.712         1.890
vth_margin_min_v            0.572       0.506        0.490         0.673
run                         cw_tt_r0    cw_sshot_r0  cw_sscold_r0  cw_ffhot_r0
==========================  ==========  ===========  ============  ===========

Every well now stays reverse biased to the substrate at 20 dBm, by
0.24 V at the worst (on series arm, ss_cold). The drawn core reads about
0.1 V lower than the scratch cells of attempt 2. One difference is MW's
body, which the scratch cells tied to VSS and which reaches the VSS tie
through the extracted substrate resistance on the drawn core. The cause
has not been separated.

The table below gives the sparams bench before and after the clamp
(extracted core).

==========================  ==============  ===================
figure                      tt              ss_hot
==========================  ==============  ===================
insertion loss at 2.0 GHz   1.1921 dB       1.4634 dB
with the clamp              1.1932 dB       1.4648 dB
isolation at 2.0 GHz        33.16 dB        31.76 dB
with the clamp              33.17 dB        31.78 dB
return loss at ANT          9.092 dB        8.281 dB
with the clamp              9.079 dB        8.269 dB
shunt C on the path         727.4 fF        795.9 fF
with the clamp              728.2 fF        796.7 fF
runs                        sp_tt, spw_tt   sp_sshot, spw_sshot
==========================  ==============  ===================

The clamp costs 0.001 dB of loss and 0.013 dB of return loss, through
about 1 fF on the path. Both rows already miss at ss_hot, and loss still
meets 1.2 dB at tt with 0.007 dB to spare. At ss_cold and ff_hot (runs
spw_sscold and spw_ffhot) the drawn core with the clamp reads 1.2362 and
1.2577 dB loss, 32.77 and 32.88 dB isolation and 8.425 and 9.703 dB return
loss, against 1.235 and 1.257 dB, 32.8 and 32.9 dB and 8.44 and 9.72 dB in
the clean-clone CI run that the README quotes for the core before it.

5. Drawn well sizes
-------------------

The p-well and deep n-well sizes in sw_wells were those of a FET folded
into two rows (379.5 um2 and 81.3 um per series p-well, 2177 um2 and 272 um
per series deep n-well), while the drawn FET is one row. layout/sw_core.tcl
reports 409.7 um2 and 124.2 um per series p-well and 1987 um2 and 183.5 um
per series deep n-well (build/layout/sw_core_wells.txt). With the drawn
sizes the p-well junctions grow by about 8% and the deep n-well junction
shrinks by about 9%, so the wells are bootstrapped harder and swing
further. sw_wells now holds the drawn sizes, and tests/test_well_sizes.py
holds them to the report within 1%. The table below gives the drawn core
with the clamp, with the earlier sizes and with the drawn ones (runs
cw_sshot_r0, spw_sshot and cw_sscold_r0 against dw_comp_sshot, dw_sp_sshot
and dw_comp_sscold in scratch cells; dw_sparams_ss_hot and
dw_compression_ss_cold repeat the last two on the committed sw_wells with
the same figures).

==========================  ==============  ==============  ==============  ==============
figure                      ss_hot          ss_hot          ss_cold         ss_cold
                            earlier sizes   drawn sizes     earlier sizes   drawn sizes
==========================  ==============  ==============  ==============  ==============
lowest on-arm well          0.292 V         0.226 V         0.238 V         0.181 V
lowest off series well      0.820 V         0.683 V         0.832 V         0.692 V
comp_20dbm_db               -0.0204         -0.0128         -0.0080         -0.0016
insertion loss at 2.0 GHz   1.4648 dB       1.4522 dB
isolation at 2.0 GHz        31.78 dB        30.72 dB
return loss at ANT          8.269 dB        8.465 dB
shunt C on the path         796.7 fF        775.7 fF
==========================  ==============  ==============  ==============  ==============

With the drawn sizes the clamp still holds every well above the substrate,
by 0.18 V at ss_cold. Isolation falls by 1 dB and return loss rises by
0.2 dB at ss_hot.

merge_fingers.py drops every capacitance between a deep n-well net and VSS
as well overlap, including that of the metal to MW (12 fF in all).
