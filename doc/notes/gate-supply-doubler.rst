On-gate supply from a clocked doubler
=====================================

1. Design
---------

VGON is now fed by a clocked doubler from CLK and regulated by the
bandgap cell of the earlier clamp (gate-supply-cold.rst). The cell and its
error amplifier are unchanged but for the amplifier's load. The amplifier
is also the preamplifier of a clocked comparator, which compares its output
(GATE) with its mirror node on each falling CLK edge. While GATE is below
the mirror node, the next rising edge toggles the small doubler once. The
shunt on GATE stays as the fast limit and sits just below conduction while
the doubler regulates. The parts are listed below.

============  ==================================================  ==================================
part          device                                              role
============  ==================================================  ==================================
feed          nfet_01v8 2/0.5 um, diode from VDD                  starts VGON and the cell, off once
                                                                  VGON is above VDD less a threshold
cell          as before, R_A and R_B 2138 um                      reference and divider, 1.1 uA
amplifier     as before, with 2 Mohm from GATE to its mirror      preamplifier, about 0.5 V of GATE
              node in place of the 460 fF                         per V of VGON
feedforward   cap_mim_m3_1 22 x 22 um from VGON to GATE           each event reaches the comparator
                                                                  at once, clamp loop zero
comparator    StrongARM, pfet_01v8_lvt pair 2/1 um                one decision each CLK cycle
reference     the mirror node through 2 Mohm and 22 x 22 um       same kickback on both inputs
doubler       2 x cap_mim_m3_1 9 x 9 um, 5 V switches 0.5/0.5 um  one event a decision
boost         2 x cap_mim_m3_1 20 x 20 um, 5 V switches 2/0.5 um  with BOOST, or after eight pump
                                                                  decisions in a row
shunt         nfet_01v8 0.42/2 um                                 about 50 nA at the balance
reservoir     16 x cap_mim_m3_1 50 x 50 um, about 80 pF           VGON to VSS
============  ==================================================  ==================================

VGON sits well below 2 VDD, so a top plate that has dumped into VGON cannot
drive the other side's charging switch as in a plain cross-coupled
doubler. Each doubler therefore has a small unloaded cross-coupled pair
(3 x 3 um) that makes the charging switches' gates, and its output PMOS
take their gates from the phase logic. The output PMOS sit in n-wells held
at the higher of top plate and VGON by two well selectors. The phase logic
is that of cp_clock: a toggle flip-flop that reloads its own state, so a
stopped doubler keeps its phase, and non-overlapping phases in which both
bottom plates are low during the gap.

2. Results
----------

All figures are from the schematic of gate_supply (the block is not drawn),
run with ``signoff sim signoff/gemthrow.toml BENCH --corner CORNER -j 1``
and ``--samples 0`` for gate_supply. The runs are named after their --out
folder.

=====================================  ================  ================  ================  ==============
figure                                 tt                ss_hot            ff_hot            budget
=====================================  ================  ================  ================  ==============
VGON at 1.62 V                         1.802 V           1.809 V           1.798 V
VGON at 1.80 V                         1.806 V           1.808 V           1.800 V
VGON at 1.98 V                         1.811 V           1.813 V           1.806 V           1.78 to 1.83 V
ripple, worst of the three supplies    15.2 mV           16.3 mV           28.6 mV           7 mV
supply current at the corner's supply  5.83 uA           4.86 uA           8.84 uA           5 uA at tt
run                                    sim-gs-f2-tt      sim-gs-f3-ss_hot  sim-gs-f2-ff_hot
=====================================  ================  ================  ================  ==============

The events bench gives the figures below (runs sim-gs-f2-ev-tt and
sim-gs-f3-ev-ff_hot). The diode feed is off above VDD less a threshold, so
a supply step no longer lifts VGON.

=======================================  ========  ========  ========
figure                                   tt        ff_hot    budget
=======================================  ========  ========  ========
peak, supply step with a 10 ns edge      1.807 V   1.819 V   1.84 V
peak, supply step with a 1 us edge       1.803 V   1.805 V   1.84 V
lowest VGON after the 8.6 pC draw        1.730 V   1.705 V
highest VGON after the draw              1.830 V   1.850 V   1.84 V
back within 2% after the draw            0.35 us   1.85 us   2 us
=======================================  ========  ========  ========

After the draw at ff_hot the boost doubler overshoots to 1.850 V, above
the 1.84 V that the on FETs allow at 20 dBm. The start-up bench at tt (run sim-gs-f2-su-tt)
takes 12.6 us to within 1%, with a peak of 1.823 V. At ss_cold and 1.62 V
VGON was still at 1.734 V after 25 us (run sim-gs-f2-ss_cold, stopped after
its first supply).

The loop bench at tt (run sim-gs-f3-loop-tt) feeds VGON from 2 uA. The
shunt takes only 0.62 to 0.73 uA of the excess, VGON rises to 2.02 to
2.15 V, and the unity gain is 0.006 to 0.011 MHz. The clamp is too weak for
the rows as the bench stands.

The gate_supply bench over fixed-seed samples at tt (run sim-gs-f4-mm-tt,
``--samples 8 -j 2``) gives the levels below.

=======  ============  ============  ============  ==========
sample   lowest VGON   highest VGON  VGON, 1.98 V  ripple
=======  ============  ============  ============  ==========
1        1.685 V       1.794 V       1.694 V       33.7 mV
2        1.723 V       1.825 V       1.796 V       12.1 mV
3        1.846 V       1.916 V       1.888 V       17.2 mV
4        1.792 V       1.806 V       1.793 V       14.2 mV
5        1.869 V       1.881 V       1.869 V       25.4 mV
6        1.800 V       1.825 V       1.814 V       26.2 mV
7        1.648 V       1.789 V       1.789 V       14.0 mV
8        1.771 V       1.926 V       1.797 V       25.3 mV
=======  ============  ============  ============  ==========

Six of the eight samples leave the 1.78 to 1.83 V range, and samples 3 and
5 break the 1.84 V of gate_supply_high_mismatch. The level now also carries
the comparator's offset, doubled by the amplifier's gain of about 0.5 V/V,
and the mismatch of the load and reference resistors, on top of the
amplifier's own 10.6 mV of sigma. At 1.62 or 1.98 V some samples had not
settled in 20 us (samples 1 and 7).

3. Failures on the way
----------------------

The runs below are scratch runs of an uncommitted deck, a 20 to 25 us
transient of the block alone at the corner's supply (schematic, run folders
build/sim-gs-sN, with f for ff_hot and c for ss_cold).

=====  =========================================  =========================================  ==========================================
run    failure                                    cause                                      fix
=====  =========================================  =========================================  ==========================================
s1     VGON 1.25 V after 20 us with every         top plates reached only 2.3 V, and the     gates of the charging switches from an
       event running                              cross-coupled NMOS charged them to 1.5 V   unloaded boost pair, output PMOS gates
                                                                                             from the phase logic (s2)
s3     limit cycle from 1.66 to 1.87 V, 15 us     comparator on the amplifier's output,      capacitor from VGON to GATE (s5, 1.786 V,
       period                                     which integrates on 460 fF at 0.1 V/us     ripple 12 mV)
s4     sense nodes pumped to -0.4 V, VGON         StrongARM with a 16/4 um lvt pair          comparator moved off the sense nodes
       0.77 V, 39.6 uA                            directly on the megohm sense nodes; the
                                                  kick is rectified by the PNPs
s8f    1.856 V after start-up at ff_hot           amplifier wound up to the floor and took   2 Mohm load to the mirror node in place
                                                  microseconds to return                     of the floor follower (s9)
s9     COARSE stuck high at tt, ripple 31 mV      floor follower from the tail node          floor removed, COARSE from a run of pump
       (s10f: never high at ff_hot)                 tracked the mirror node poorly             decisions (s12)
s12    boost events in regulation, ripple 28 mV   four pump decisions in a row also occur    eight in a row (s19), 80 pF and a
       (tt), 16.6 mV with six (s13)               while regulating                           162 fF small doubler (s15)
s13    VGON 1.815 V at tt, GATE 6.5 mV above      kickback left GATE and the mirror node at  reference node with the same resistance
       the mirror node                            different DC levels                        and capacitance as GATE (s14, 1.807 V)
s20c   VGON ran away to 2.78 V at ss_cold         standard-threshold comparator pair cannot  pfet_01v8_lvt pair (s21c)
                                                  resolve 0.58 against 0.75 V at 1.62 V
                                                  and -40 C, and answered pump
s21c   start-up at ss_cold over 20 us             below about 1.0 V at -40 C the two sense   open
                                                  nodes are equal dividers and the
                                                  comparator's answer is undefined; the
                                                  diode feed reaches only 0.83 V
s22    VGON 1.85 V at tt                          a 20% wider reference device to bias the   reverted
                                                  start-up answer moved the level 45 mV
=====  =========================================  =========================================  ==========================================

During the first corner runs of gate_supply the bench's rows with samples
made each ``signoff sim`` start eight ngspice runs at once. Those runs
(sim-gs-b2 and sim-gs-f1) were stopped, and the later ones pass ``-j 1`` and
``--samples 0``.

4. Open items
-------------

- Ripple is 15 mV at tt and 29 mV at ff_hot against 7 mV. About half of
  it at ff_hot is boost events that fire while regulating after eight pump
  decisions in a row. With COARSE tied low the same block and load give
  12.9 mV at ff_hot (scratch run s25f, from the operating point, 20 to
  25 us). From there a 1 Mohm or a 4 Mohm amplifier load gave 17.7 and
  24.1 mV (s26f, s27f), a 31 x 31 um feedforward capacitor 14.5 mV (s28f)
  and a 4/1 um comparator pair 16.1 mV (s29f), so the rest follows the
  event size and the droop on the reservoir.
- Start-up takes 12.6 us at tt, and at ss_cold the cell's undefined region
  below about 1.0 V holds the doubler back. A defined answer needs a start-up
  bias of the cell or a stronger feed that still cannot pull VGON down.
- Supply current is 5.83 uA at tt against 5 uA.
- The clamp's shunt is too weak for the loop rows, and the loop has not been
  measured at a shunt current that the doubler can reach.
- The boost doubler's last events after a throw change overshoot to
  1.850 V at ff_hot.
- The level spreads over 1.65 to 1.93 V with mismatch at tt. The
  comparator's offset must reach VGON divided by a gain well above one,
  for example with a larger amplifier load behind a clamp on GATE's swing.
