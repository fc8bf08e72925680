On-gate supply below VDD at high supply
=======================================

1. Failure
----------

At ff_hot (1.98 V, 85 C) the compression bench printed 2.027 V gate to
source and 2.056 V gate to drain on the FETs of the on series arm 1
(schematic, 20 dBm, last 10 periods), against the 1.95 V range of
nfet_01v8. At tt, ss_hot and ss_cold the on FETs were within range.

2. Cause
--------

The level shifter drove an on gate to VDD itself, so an on FET held the
whole supply from gate to channel with no RF applied. The tone adds the
drop across the FET's on-resistance, 0.05 to 0.08 V at the 20 dBm peaks.

3. Fix
------

The output inverters of the eight level shifters now pull up to VGON, a
rail of its own from gate_supply (spice/gate_supply.spice). The latch and
the n-wells of the pull-ups stay on VDD, so a latch node at VDD holds a
pull-up off with VGON below it. gate_supply contains the parts listed
below.

============  ==============================================  ============================
part          device                                          role
============  ==============================================  ============================
feed          res_high_po, 1 x 35 um, 11.7 kohm at tt         VDD to VGON
clamp         2 x pfet_g5v0d10v5, 80/1 um, diode-connected    VGON to VSS, own n-well each
decoupling    4 x cap_mim_m3_1, 50 x 50 um, 20 pF             VGON to VSS
============  ==============================================  ============================

The clamp works in subthreshold, so its current rises steeply with the
supply and with the fast process, and VGON = VDD - I_clamp R_feed. Its
current rises 23 times from 1.61 V at ss to 1.855 V at ff (both 85 C).
An NMOS pair gave 18 times, because its upper device has body effect.

The first cut, an NMOS pair of 14/1 um, left VGON at 1.861 V at ff_hot and
dropped it by 10.3 mV at ss_hot. A PMOS pair of 70 um gave 1.853 V at
ff_hot and 1.931 V gate to drain on the on FETs. The final 80 um gives
1.844 V and 1.922 V, which leaves 28 mV of range, and drops VGON by 6 mV
at ss_hot.

A throw change draws the gate charge of the new on arm from the
decoupling, and the feed recharges it. The gate of the new series arm
then follows VGON back, so the on-resistance settles with it.

4. Results
----------

All figures are from the schematic, with `signoff sim
signoff/gemthrow.toml BENCH --corner CORNER`. The on-gate level is listed
below.

=========  =======  =========  ========  ============================
corner     VDD      VGON       drop      bench figure
=========  =======  =========  ========  ============================
tt         1.80 V   1.795 V    5 mV      compression vgon_v
ss_hot     1.62 V   1.614 V    6 mV      sparams von_v
ss_cold    1.62 V   1.620 V    0 mV      sparams von_v
ff_hot     1.98 V   1.844 V    136 mV    compression vgon_v
=========  =======  =========  ========  ============================

The compression bench at 20 dBm gives the stress figures below, before and
after the change.

===========================  ================  ================  ==========
figure                       ff_hot, before    ff_hot, after     tt, after
===========================  ================  ================  ==========
on FETs, largest Vgs         2.027 V           1.894 V           1.831 V
on FETs, largest Vgd         2.056 V           1.922 V           1.861 V
vgs_max_v, every FET         2.027 V           1.920 V           1.876 V
vgd_max_v, every FET         2.056 V           1.997 V           1.919 V
vds_max_v                    1.459 V           1.456 V           1.553 V
vth_margin_min_v             0.819 V           0.820 V           0.664 V
comp_20dbm_db                -0.019 dB         -0.020 dB         -0.018 dB
===========================  ================  ================  ==========

At ff_hot vgd_max_v is now set by FET 1 of the off series arms (1.997 V),
which needs the flatter rail of stack-rebalance.rst, so core_vgd_20dbm
still misses there.

The sparams bench at ss_hot gives 1.105 dB insertion loss, 37.30 dB
isolation and 10.89 dB return loss (1.102, 37.31 and 10.90 dB before),
and at tt 0.852 dB, 39.3 dB and 12.1 dB (0.851, 39.3 and 12.1 dB before).
The idle bench gives 4.90 uA of slow-mode supply current at tt (4.47 uA
before).

A throw change draws VGON down by 0.20 V in the throws bench at tt and at
ff_hot, and VGON is back within 1% of its level 1.56 us after the change
at tt and 1.18 us at ff_hot. Every throw is routed at both corners.

5. Limits
---------

The clamp has no reference, so its knee follows the process as well as
the supply. At 1.98 V an operating point of gate_supply alone gives
1.953 V at tt and 27 C, and 1.909 V at ss and 85 C. Neither is a sign-off
corner. With the ripple seen at ff_hot the on FETs would reach about
2.03 V and 1.99 V there at 20 dBm.

The diode pair has since been replaced by a bandgap-referenced clamp (On-gate
supply at high supply and low temperature, section 3).

6. Clamp widened for the drawn core
-----------------------------------

With the drawn core in the whole-circuit benches, the on FETs of the
series arm of throw 1 reached 1.956 V gate to drain at ff_hot (compression,
clean-clone CI run of 56ec00d, merged-finger extraction), against
1.922 V on the schematic core. The extracted couplings to the on gates let
them follow the channel less closely. Both clamp PMOS are now 240/1 um
(were 80/1 um). The runs below were made on the extraction with
``signoff sim signoff/gemthrow.toml BENCH --corner CORNER``.

=========================  ================  ================
figure                     80 um clamp       240 um clamp
=========================  ================  ================
VGON at ff_hot             1.844 V           1.763 V
core_vgd_20dbm, ff_hot     1.956 V           1.890 V
core_vgs_20dbm, ff_hot     1.907 V           1.826 V
comp_20dbm_db, ff_hot      -0.022 dB         -0.024 dB
VGON at tt                 1.795 V           1.785 V
VGON at ss_hot             1.614 V           1.604 V
insertion loss, tt         1.190 dB          1.192 dB
insertion loss, ss_hot     1.458 dB          1.463 dB
slow-mode current, tt      8.91 uA           9.70 uA
=========================  ================  ================

The 80 um column comes from the CI run named above, the other from runs
of the same benches on the changed clamp.
