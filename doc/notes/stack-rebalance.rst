Stack rebalance for 20 dBm
==========================

1. Design
---------

Each shunt arm is a stack of six 80 um nfet_01v8 devices, and FET 1 of
every arm (the one at its A terminal) carries a cap_mim_m3_1 from drain to
gate. The capacitor pulls the off gate toward the drain, where the stack
takes most of its swing, and its bottom plate sits on A so that the
floating gate sees only the top plate. The sizes are listed below.

===============  ==============================  ========================
arm              FET 1 drain-gate MIM            stack
===============  ==============================  ========================
sw_series_arm    4 x 4 um (32 fF at tt)          4 x 520 um, unchanged
sw_shunt_arm     3.5 x 3.5 um (24 fF at tt)      6 x 80 um, was 4 x 80 um
===============  ==============================  ========================

The rail must also be flatter at high supply. At ff_hot the off FET 1 of a
series arm reached 1.99 V gate to drain with the slow-mode level of the
0.6 VDD divider (-1.18 V), and it stays within 1.95 V with VNEG no deeper
than -1.10 V (-1.07 V gives 1.88 V), while the threshold margin at ff_hot
is 0.8 V. The divider was therefore set to 0.545 VDD (section 5).

2. Why six FETs alone were not enough
-------------------------------------

The six-FET shunt stack still put 58% of the throw's swing on FET 1
(2.28 V gate to drain at tt). An AC run of one off shunt arm at 1.9 GHz
showed why. Every inner node has capacitance to ground through the p-well
to deep n-well junctions (the deep n-well is nearly grounded at RF by its
own junction to the substrate) and through the poly parasitics of the gate
and drain-source resistors, and an 80 um off FET has only about 30 fF in
series. The table below gives the fraction of the ANT swing left at node
n1 of the off shunt arm (schematic, tt, AC).

==============================================  =============
case                                            v(n1)/v(A)
==============================================  =============
as drawn                                        0.37
without the well junctions                      0.61
without wells, ideal resistors                  0.81
equal division over six FETs                    0.83
==============================================  =============

More FETs therefore buy little, and the gate of FET 1 has to follow its
drain instead.

3. Sweep
--------

The sweep used a core-only deck (sw_core, sw_wells, wires), 600 ns of a
20 dBm tone at 1.9 GHz from 50 ohm, ideal gate rails at VDD and VNEG and
the bodies at their operating point, with a step bound of a fortieth of a
period. The worst figure over every core FET is listed. All figures are
schematic.

=========  ======  ======  ======  =========  =========  =========
corner     VNEG    C_s     C_h     off Vgd    off Vgs    margin
=========  ======  ======  ======  =========  =========  =========
tt         -1.07   none    none    2.28       1.69       0.35
tt         -1.07   4x4     3x3     1.94       1.85       0.64
tt         -1.07   5x5     3x3     1.94       1.85       0.64
tt         -1.07   5x5     4x4     1.88       1.93       0.59
tt         -1.07   4x4     3.5     1.92       1.89       0.63
ss_cold    -0.98   none    none    2.25       1.60       0.23
ss_cold    -0.98   4x4     3x3     1.86       1.79       0.54
ss_cold    -0.98   4x4     3.5     1.85       1.84       0.49
ss_hot     -0.97   5x5     3x3     1.81       1.79       0.53
ff_hot     -1.22   none    none    2.35       1.81       0.55
ff_hot     -1.22   4x4     3x3     2.06       1.95       0.81
ff_hot     -1.12   4x4     3x3     1.96       1.86       0.71
ff_hot     -1.07   4x4     3x3     1.90       1.81       0.66
ff_hot     -1.07   4x4     3.5     1.88       1.84       0.69
=========  ======  ======  ======  =========  =========  =========

The shunt capacitor trades the gate-drain voltage of shunt FET 1 against
its gate-source voltage, and 3.5 um is the balance point at tt.

4. Results on the whole circuit
-------------------------------

The compression bench (schematic, slow mode, 20 dBm, last 10 periods of a
290-period tone) gives the figures below for the final sizes.

===========================  ========  ========  ========
figure                       tt        ss_hot    ff_hot
===========================  ========  ========  ========
largest Vgd, off FETs        1.915 V   1.856 V   1.991 V
largest Vgs, off FETs        1.871 V   1.810 V   1.919 V
largest Vds                  1.551 V   1.582 V   1.459 V
largest Vgs, Vgd, on FETs    1.866 V   1.701 V   2.056 V
least off-FET margin         0.665 V   0.499 V   0.819 V
share of FET 1, off arm 2    43.6%     45.2%     41.5%
H2 at 20 dBm                 -47.3     -43.7     -50.8 dBc
H3 at 20 dBm                 -57.1     -52.3     -58.6 dBc
===========================  ========  ========  ========

Before the change (four-FET shunt arms, no MIM) the same bench gave
2.171 V gate to drain, a margin of 0.41 V, H2 -45.6 dBc and H3 -56.4 dBc at
tt, and 2.193 V, H2 -49.5 dBc and H3 -57.5 dBc at ff_hot.

Two figures still miss 1.95 V at ff_hot. The off series FET 1 needs the
flatter rail of section 1. The on FETs see the supply itself from gate to
channel (1.98 V) plus the RF ripple across their on-resistance, which no
arm sizing can remove.

The sparams bench (schematic, ss_hot, rail settled) gives 1.102 dB loss,
37.3 dB isolation and 10.89 dB return loss with 564 fF on the path. An
earlier ss_hot run of the same sizes (10.83 dB return loss) fell to
10.12 dB with 40 fF added at the core's ANT node. The
loss is above the 1.09 dB design target because the on-arm bodies now meet
the AC runs at -0.43 V, the level that a throw change from a settled rail
leaves, where the earlier bench took -0.15 V from an unsettled rail.

5. Rail ratio
-------------

The vneg_sense divider now puts the midpoint at VSS when VNEG is 0.545 VDD.
The vneg_sense bench gives a fine trip of -1.085 V at ff_hot (0.548 VDD),
and the wakeup bench's slow-mode runs settle at 0.547 to 0.548 VDD at every
corner (schematic). With it, compression at ff_hot gives 1.91 V gate to
drain on the off series FET 1 and a margin of 0.75 V, and ss_hot keeps a
margin of 0.47 V against the 0.2 V row. The ff_hot figures of section 4
were made before this change.
