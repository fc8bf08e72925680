On-gate ceiling at 1.84 V
=========================

1. Design
---------

VGON is the high level of every level shifter, so it sits on the gates of
the on series arm and of the three on shunt arms. At 20 dBm an on FET adds
the drop across its own on-resistance to the gate-channel voltage, and the
on-gate supply must keep VGON low enough that this sum stays within the
1.95 V range of nfet_01v8 (project rows core_vgs_20dbm, core_vgd_20dbm and
core_vds_20dbm). The on-gate supply is budgeted at 1.78 to 1.83 V and at
most 1.84 V at any time, supply steps and throw changes included. The runs
below hold VGON at that ceiling and show whether it must come down.

2. Bench
--------

benches/compression_vgon_high.sp is a copy of the compression bench in
which an ideal 1.84 V source drives the on-gate node of the switch
(``xdut.vgon``) through 1 ohm, and a second one the on-gate node of the lone
reference arm. Everything else, including the tones, windows, time-step
grid and figures, is that of the compression bench. The source also
supplies the current that the on-gate clamp draws above its own level and,
with VDD at 1.62 V, the current that flows from VGON back to VDD through the
res_high_po feed. It printed a mean of 144 uA at
ff_hot, 260 uA at ss_hot and 469 uA at ss_cold (vgon_hold_current_ua), which
moves no stress figure. The bench is run by hand, outside CI::

    signoff sim signoff/gemthrow.toml compression_vgon_high --corner ff_hot --out build/sim-hchg-vgonhigh-ff_hot
    signoff sim signoff/gemthrow.toml compression_vgon_high --corner ss_hot --out build/sim-hchg-vgonhigh-ss_hot
    signoff sim signoff/gemthrow.toml compression_vgon_high --corner ss_cold --out build/sim-hchg-vgonhigh-ss_cold

The runs simulate the drawn core from the project's merged-finger
extraction (520 um series FETs, no ant_match), with the lone reference arm
and the other blocks as schematics. Each printed failed_checks = 0, and VGON
at the tones read 1.8399 V (ff_hot), 1.8397 V (ss_hot) and 1.8395 V
(ss_cold).

3. Results
----------

The table below gives the figures of the project rows. Every row holds at
the three corners.

=======================  ===========  ===========  ============  =======
figure                   ff_hot       ss_hot       ss_cold       limit
=======================  ===========  ===========  ============  =======
vgs_max_v                1.9043 V     1.8990 V     1.8883 V      1.95 V
vgd_max_v                1.9465 V     1.9418 V     1.9261 V      1.95 V
vds_max_v                1.3923 V     1.4416 V     1.4671 V      1.95 V
vth_margin_min_v         0.6697 V     0.4985 V     0.4839 V      0.2 V
well_min_on_v            0.621 V      0.225 V      0.181 V       0.1 V
rail_error_pct           1.66%        0.49%        0.32%         2%
comp_20dbm_db            -0.0087 dB   -0.0085 dB   -0.000003 dB  0.1 dB
vneg_slow_v              -1.051 V     -0.877 V     -0.880 V
=======================  ===========  ===========  ============  =======

The table below gives each arm's largest figures over its FETs. The on
series arm is s1, the off series arms s2 to s4, the off shunt arm h1 and
the on shunt arms h2 to h4. The three off series arms read within 1 mV of
each other.

======  =========================  =========================  =========================  ==============================
arm     ff_hot Vgs / Vgd / Vds     ss_hot Vgs / Vgd / Vds     ss_cold Vgs / Vgd / Vds    least margin, FET 1
======  =========================  =========================  =========================  ==============================
s1      1.904 / 1.946 / 0.182 V    1.899 / 1.942 / 0.181 V    1.888 / 1.926 / 0.148 V    on
s2-s4   1.579 / 1.828 / 1.256 V    1.415 / 1.679 / 1.342 V    1.402 / 1.670 / 1.307 V    0.749 / 0.516 / 0.535 V
h1      1.643 / 1.895 / 1.392 V    1.506 / 1.664 / 1.442 V    1.514 / 1.697 / 1.467 V    0.670 / 0.499 / 0.484 V
h2-h4   1.849 / 1.850 / 0.016 V    1.851 / 1.852 / 0.019 V    1.850 / 1.851 / 0.018 V    on
======  =========================  =========================  =========================  ==============================

The largest figure is the gate-drain voltage of FET 1 of the on series arm,
the FET at ANT, with FET 3 of the same arm within 2 mV. It sits 0.1066 V
above VGON at ff_hot, 0.1021 V at ss_hot and 0.0865 V at ss_cold. The on
shunt arms carry almost no swing and stay within 13 mV of VGON.

4. Ceiling
----------

No row fails with VGON held at 1.84 V. The on series arm's FET 1 leaves
3.5 mV of the 1.95 V range at ff_hot, 8.2 mV at ss_hot and 23.9 mV at
ss_cold. Added to VGON at the tones, that puts the level that would just
hold the row at 1.8434 V at ff_hot, 1.8479 V at ss_hot and 1.8635 V at
ss_cold. The 1.84 V ceiling therefore stands, and it cannot be raised. Any
excursion of VGON above 1.84 V while RF is present, such as the open
supply-step overshoot of the on-gate clamp, adds to this FET's gate-drain
voltage one for one.

These figures are for the drawn core with 520 um series FETs and no
inductor at ANT. The widened series arm's lower on-resistance should lower
the drop above VGON, while ant_match raises the star voltage at 20 dBm a
little. The runs are therefore repeated on the redrawn core. tt
was not run with VGON held at 1.84 V.
