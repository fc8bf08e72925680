Throw-change charge with the widened series arm
================================================

1. Design
---------

A throw change turns two arms off and two on. At the break the old series
arm falls to VNEG and its shunt arm rises to VGON, and three CLK cycles
later, at the make, the new shunt arm falls to VNEG and the new series arm
rises to VGON. The gate charge of the two falling arms, with the level
shifters' own flip charge and the body-well junctions that follow the gates
down, is taken from VNEG, and the rising arms take theirs from VGON. The
sequencer asserts BOOST from the break until BOOST = 16 cycles after the
make, and while BOOST is high cp_clock lets the coarse decision run slices
1 to 3. The coarse decision stops 6.3% (ss_cold) to 7.5% (ff_hot) short of
the fine one, so slice 0 alone always finishes the approach. VNEG must be
back within 2% of the slow-mode level within 2 us of the change of SEL,
and must never pass that level by more than 5% (project rows
throw_change_recovery and throw_change_overshoot).

The next RF-path revision widens the series FETs from 520 um to 730 um
(1.4 times, whole 5 um fingers) with VGON regulated at 1.80 V. This note
derives the charge of one throw change for that arm, checks the BOOST count
and C_OUT against it, and runs the whole circuit with the widened arm's
charge.

2. Charge benches
-----------------

Two benches hold VNEG and VGON with ideal sources and integrate the
sources' currents from the break to 0.9 us after the make, less the static
current before the break. The change is the sequencer's change from
throw 1 to throw 2 (break at 200 ns, make at 500 ns). VNEG is held at
-0.545 VDD, the divider's ratio, which is within 0.5% of the slow-mode
levels of the whole-circuit runs in section 5.

=================  ==========================================================
bench              contents
=================  ==========================================================
charge_throw       Two throws (two series arms, two shunt arms, their wells
                   and four level shifters) in three copies: 520 um at VGON
                   1.80 V, 730 um at VGON 1.80 V, and 520 um at the present
                   on-gate level. Schematic arms.
charge_core        The drawn core (merged-finger extraction, 520 um) with
                   its wires, sw_wells and all eight level shifters.
                   VGON is the present on-gate level by default and
                   ``--at vgon_level=1.80`` sets it. ``--at c_extra=C`` adds
                   C from every series gate node to VSS (section 5).
=================  ==========================================================

The commands were::

    signoff sim signoff/gemthrow.toml charge_throw --corner CORNER --out build/sim-hchg-charge-CORNER
    signoff sim signoff/gemthrow.toml charge_core --corner CORNER --at vgon_level=1.80 --out build/sim-hchg-core180-CORNER
    signoff sim signoff/gemthrow.toml charge_core --corner CORNER --out build/sim-hchg-corenow-CORNER

Each charge_throw run takes about 9 s and each charge_core run about 28 s
of CPU time.

3. Charge of one throw change
-----------------------------

The table below gives the charge into VNEG and out of VGON for one change
at VGON 1.80 V. The widened drawn core is estimated as the drawn core at
520 um plus the difference between the two schematic copies, since no
extraction of a 730 um core exists yet.

========  ========  ==============  ==============  ==============  ==============
corner    VNEG      schematic       schematic       drawn core      widened core
          held      520 um          730 um          520 um          (estimate)
========  ========  ==============  ==============  ==============  ==============
tt        -0.981 V  9.44 / 7.93     12.08 / 10.36   10.13 / 8.71    12.76 / 11.14
ss_hot    -0.883 V  9.15 / 7.84     11.70 / 10.21   9.81 / 8.61     12.36 / 10.98
ss_cold   -0.883 V  9.61 / 7.64     12.31 / 9.99    10.29 / 8.40    12.99 / 10.75
ff_hot    -1.079 V  9.84 / 8.36     12.60 / 10.90   10.56 / 9.16    13.33 / 11.70
========  ========  ==============  ==============  ==============  ==============

Each cell gives pC into VNEG / pC out of VGON (runs build/sim-hchg-charge-CORNER
and build/sim-hchg-core180-CORNER).

Widening the series FETs 1.4 times raises the change's VNEG charge only
1.28 times, because the shunt arm (2.4 to 2.8 pC at the make) and the level
shifters do not grow. The widened arm therefore moves 12.4 to 13.3 pC into
VNEG, not the 16 to 17 pC that a scaling of the first cut's 12 pC gave.
The falling series arm brings 9.1 to 10.0 pC of it at the break
(schematic, 730 um). VGON gives the rising series arm its whole gate charge,
so it delivers 10.8 to 11.7 pC, more than the 8.6 pC first estimated.

The arm that turns off also draws a tail current after the change, while
its body follows the gate down through the body diode. It was still 110 to
150 nA, 0.9 us after the make, on the drawn core. A slice delivers well
over ten times that, so the tail slows the recovery by well under a cycle.

At the present on-gate level (1.607 V at ss_hot and ss_cold) the drawn core
moves 8.84 pC (ss_hot) and 9.38 pC (ss_cold) into VNEG, and 7.64 and
7.50 pC out of VGON (runs build/sim-hchg-corenow-CORNER). At tt and ff_hot
the present level is within 13 mV of 1.80 V.

4. Recovery, BOOST and C_OUT
----------------------------

The recovery after a change has three parts:

- the sequencer's latency, about 2.5 cycles from SEL to the break (two
  synchronising flops) and three more to the make;
- the coarse part, while VNEG is more than the coarse gap short;
- the fine tail, slice 0 alone, from the coarse gap to 2% short.

Only the coarse part depends on the throw's charge. The fine tail takes
(coarse gap - 2%) of the level at slice 0's rate, whatever the charge was.
The whole-circuit runs of section 5 show slice 0 moving VNEG by 0.58%
(6.3 mV) a cycle at ff_hot and 0.63% (5.5 mV) a cycle at ss_cold in the
tail, under half of what the slice capacity would give (16.4 uA at ff_hot
and 16.6 uA at ss_cold, as the compression_vgon_high runs of
doc/notes/vgon-ceiling.rst print it, or about 1.65 pC a cycle). The divider
(about 1 uA) and the tail current of section 3 take a small part of it.
The rest of the difference lies in the slice's own transfer, which was not
examined here. At that rate the fine tail lasts up to
(7.5 - 2)/0.58, about 9.5 cycles, at ff_hot.

The widened arm's extra 2.6 to 2.8 pC is about 2.5% of the level on
C_OUT, and most of it arrives with the series arm at the break. At ff_hot
VNEG fell 6.7% short after the break with the present charge, inside the
coarse gap, and 9.0% short with the widened charge, from where the coarse
decision brought it back inside the gap in two cycles, before the make.
After the make VNEG sat 7.1% and 7.4% short, so slice 0 alone took it the
rest of the way in both runs, and the widened run crossed 2% one cycle
later (section 5).

BOOST needs to cover only the coarse part. In the runs of section 5 the
coarse decision ran only between the break and the make, if at all, while BOOST stays
high until 16 cycles after the make (2.35 us from SEL), so the count keeps
more than ten cycles of margin. A longer BOOST cannot shorten the fine
tail, since slices 1 to 3 stop at the coarse gap whatever BOOST does.

C_OUT is 89.5 pF at ff_hot and 112.9 pF at ss_cold on the kit's capacitor
corners. It sets the fine tail in proportion (the gap is a fraction of the
level, and each slice-0 event moves VNEG by its charge over C_OUT), and with
it the slow-mode ripple and the step of each pump event. The widened arm's
charge does not change that trade. A smaller C_OUT would shorten the tail
and raise the ripple, the spur and the rail error under the 20 dBm tone
(1.66% against 2% at ff_hot), so C_OUT is not changed for this arm.

The BOOST count (16) and C_OUT (100 pF in 16 plates) therefore stay as they
are, and the nominal whole-circuit check of section 5 leaves 0.45 us of
the 2 us recovery and 4.1 points of the 5% overshoot at the worst corner.
Over mismatch that margin is gone (section 5.1), for a reason that neither
parameter reaches. Neither rtl/throw_sequencer.sv nor spice/gemthrow.spice
is changed.

5. Whole-circuit check
----------------------

The present core's series gates are given the widened arm's charge by one
ideal capacitor from each of the 16 series gate nodes (``xdut.xcore.xsN.gK``,
the FET side of each gate resistor) to VSS, in benches/charge_throws.sp, a
copy of the throws bench. Each capacitor is sized so that one change draws
the widened core's estimate of section 3 at the corner's present on-gate
level:

  C_extra = (Q_widened(1.80 V) - Q_core(present VGON)) / (4 (VGON - VNEG))

=========  ==============  ===============  ==========  ====================
corner     Q_widened       Q_core, present  C_extra     charge_core with it
=========  ==============  ===============  ==========  ====================
ss_cold    12.99 pC        9.38 pC          0.362 pF    12.97 / 11.10 pC
ff_hot     13.33 pC        10.56 pC         0.240 pF    13.34 / 11.94 pC
=========  ==============  ===============  ==========  ====================

The last column is charge_core run with that capacitor at the present level
(runs build/sim-hchg-corecx-ss_cold and build/sim-hchg-corecx-ff_hot), as
pC into VNEG / out of VGON. It matches the estimate into VNEG within
0.02 pC, and out of VGON within 0.35 pC, since the capacitor swings the
same voltage both ways while the real FET's charge does not.

The whole circuit was run with the sequencer co-simulated::

    signoff sim signoff/gemthrow.toml charge_throws --corner ss_cold --at c_extra=0.362p --out build/sim-hchg-scaled-ss_cold
    signoff sim signoff/gemthrow.toml charge_throws --corner ff_hot --at c_extra=0.24p --out build/sim-hchg-scaled-ff_hot
    signoff sim signoff/gemthrow.toml charge_throws --corner ss_cold --out build/sim-hchg-base-ss_cold
    signoff sim signoff/gemthrow.toml charge_throws --corner ff_hot --out build/sim-hchg-base-ff_hot

The table below gives the worst of the four changes in each run (drawn core,
merged-finger extraction, rail and gate-supply blocks as schematics, present
gate_supply). VGON recovery is the time from the change of SEL until VGON
stays within the band of its level at the change.

==============  =========  ========  =========  ========  =========  ========  ========  =========  ========
run             C_extra    VNEG      overshoot  recovery  VGON at    VGON      VGON      VGON       throws
                           slow                           change     droop     within    within     routed
                                                                               2%        1%
==============  =========  ========  =========  ========  =========  ========  ========  =========  ========
base-ss_cold    0          -0.880 V  0.76%      1.15 us   1.610 V    0.172 V   1.48 us   1.73 us    4
scaled-ss_cold  0.362 pF   -0.879 V  0.87%      1.15 us   1.610 V    0.240 V   1.70 us   1.97 us    4
base-ff_hot     0          -1.082 V  0.78%      1.45 us   1.803 V    0.214 V   1.78 us   1.89 us    4
scaled-ff_hot   0.240 pF   -1.081 V  0.81%      1.55 us   1.803 V    0.272 V   1.95 us   2.06 us    4
==============  =========  ========  =========  ========  =========  ========  ========  =========  ========

Each run name stands for build/sim-hchg-RUN. With the widened arm's charge
VNEG recovers within 1.15 us at ss_cold and 1.55 us at ff_hot, against
2 us, and overshoots the slow-mode level by at most 0.87%, against 5%.
The widened charge adds one CLK cycle at ff_hot and none at ss_cold, as
section 4 expects. The recoveries fall on whole CLK periods because the
last excursion outside 2% ends at a slice-0 event. BOOST lasted 2.35 us
from SEL in every run.

VGON droops by 0.24 V (ss_cold) and 0.27 V (ff_hot) at a change with the
widened charge, 15% of its level, and is back within 2% after 1.70 and
1.95 us. The 2 us budget of VGON is therefore met with 0.05 us to spare at
ff_hot, and back within 1% only after 2.06 us.

The extra capacitors also load the on gates at RF, which raises the tone
loss that the throws bench prints from 1.22 to 2.59 dB at ss_cold and from
1.26 to 2.16 dB at ff_hot (every throw still routed, with at least 40 dB of
rejection). The tones come 2.4 us after each change, after the recovery, so
the rail figures are not affected, but the loss of these runs says nothing
about the widened arm.

5.1 Over mismatch at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same check was run over 8 fixed-seed mismatch samples at ff_hot, the
corner of the slowest nominal recovery::

    signoff sim signoff/gemthrow.toml charge_throws --corner ff_hot --at c_extra=0.24p --samples 8 -j 2 --out build/sim-hchg-scaled-mc-ff_hot

The table below gives the worst of the four changes in each sample.

========  ===============  =============  ============  ==========  ==============  ========
sample    slow-mode level  overshoot      recovery      VGON droop  VGON within 2%  throws
                                                                                    routed
========  ===============  =============  ============  ==========  ==============  ========
nominal   -1.0812 V        0.81%          1.55 us       0.272 V     1.95 us         4
1         -1.1048 V        0.61%          1.55 us       0.273 V     1.93 us         4
2         -1.0907 V        0.81%          1.85 us       0.274 V     1.98 us         4
3         -1.1165 V        0.47%          1.95 us       0.279 V     2.05 us         4
4         -1.0619 V        0.65%          0.85 us       0.270 V     1.93 us         4
5         -1.0338 V        0.70%          1.05 us       0.270 V     2.00 us         4
6         -1.1210 V        0.29%          2.05 us       0.275 V     1.95 us         4
7         -1.0847 V        0.63%          1.45 us       0.272 V     1.94 us         4
8         -1.0760 V        0.90%          1.25 us       0.274 V     1.99 us         4
========  ===============  =============  ============  ==========  ==============  ========

The nominal row is run build/sim-hchg-scaled-ff_hot, and sample N is folder
ff_hot_c_extra_0.24p_sample_N of build/sim-hchg-scaled-mc-ff_hot.

Every sample routes all four throws with no series overlap, and the
overshoot stays under 1% against 5%. The recovery misses 2 us in sample 6
(2.05 us) and leaves 0.05 and 0.15 us in samples 3 and 2. VGON is back
within 2% after 1.93 to 2.05 us, so sample 3 also misses the on-gate
supply's 2 us budget with the present gate_supply. With the present
charge the throws bench recovered within 1.45 us in all 8 samples at ff_hot
(run thr38_ff_hot of doc/notes/rail-level-mismatch.rst, section 9), but on
an earlier tree whose slow-mode levels differ from these samples', so the
two sets cannot be compared sample by sample. No run of the present charge
was made over these samples.

The cause is the coarse trip's spread over mismatch, 3.2 to 10.9% short of
the fine trip at ff_hot in the vneg_sense bench. In the slowest changes of
samples 2, 3 and 6 the widened change leaves VNEG 9.0 to 9.7% short after
the make, inside that sample's coarse gap, so the coarse decision does not
run and slice 0 alone closes about 7% of the level at about 0.55% a cycle.
In the nominal run with the present charge VNEG stopped 7.1% short after
the make.

BOOST is high throughout these tails, so its count cannot shorten them. A
smaller C_OUT can where the change then reaches the coarse gap, since the
slice-0 events also move VNEG further each. The first samples were rerun
with a negative capacitor of 22.4 pF on VNEG (``--at c_out_trim=-22.4p``),
a stand-in for C_OUT with 12 plates instead of 16 (67 pF instead of
89.5 pF at ff_hot), in run build/sim-hchg-trim-mc-ff_hot. The table below
compares the recoveries.

========  ==============  ==============
sample    16 plates       12 plates
========  ==============  ==============
1         1.55 us         1.25 us
2         1.85 us         1.55 us
3         1.95 us         1.95 us
4         0.85 us         0.85 us
5         1.05 us         1.05 us
6         2.05 us         1.95 us
========  ==============  ==============

In sample 3 VNEG fell 11.6% short with 12 plates and the coarse decision
still did not run, so that sample's coarse gap is wider than 11.6% in the
whole circuit, and the tail of slice 0 alone took as long as before.
Sample 6 gained one cycle and still leaves only 0.05 us. A smaller C_OUT
therefore helps only the samples whose coarse gap the change reaches, and
it does not bound the worst case. The overshoot stayed at or under 1.03%
with 12 plates. C_OUT stays at 16 plates.

6. Open items
-------------

The throw_change_recovery row judges the nominal run only, and it holds
with 0.45 us to spare at ff_hot. Over mismatch at ff_hot the widened
arm's charge takes one of 8 samples to 2.05 us (section 5.1). The lever is
the coarse trip's spread in vneg_sense (a worst sample within about 7.5% of
the fine trip would bound the tail at the nominal run's 1.55 us) or a faster
slice 0, both outside this change. A smaller C_OUT (12 plates) shortened
two of the samples by 0.3 us and the failing one by 0.1 us, but not the one
with the widest gap. It would also raise the ripple, the spur and the rail
error under the 20 dBm tone (1.66% against 2% at ff_hot), which were not
rerun with it.

VGON's droop and recovery above come from the present gate_supply (a
res_high_po feed from VDD with the clamp), not from the planned doubler.
They are recorded here for the on-gate supply's own budget: VGON back within
2% of its level within 2 us of a throw change with about 11 to 12 pC drawn.

The charge of the widened core is an estimate from the schematic
difference. It is measured again with charge_core once the core is redrawn
at 730 um, and the whole-circuit check is then made on that core without
the extra capacitors. tt and ss_hot were not run in the whole circuit.
