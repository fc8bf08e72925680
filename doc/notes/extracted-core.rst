Drawn core in the whole-circuit benches
=======================================

1. Merged-finger netlist
------------------------

The whole-circuit benches simulate sw_core from the project's own
extraction, ``build/extracted/sw_core.spice`` (``make extracted``, signoff's
``extracted`` key). ``layout/extract_core.tcl`` extracts the drawn core twice
in Magic, once with capacitance alone and once with resistance, and
``layout/merge_fingers.py`` reduces the two to 40 FETs, 8 well clamps, 432 resistors and
942 capacitors (with the well clamps added later). The flat extraction holds 2088 MOSFETs.

The fingers of each FET share its isolated p-well, so they are grouped by
body net and written as one device with their summed width, areas and
perimeters. The resistor network of every net that carries RF current is
reduced exactly to the terminals of its devices and its port, with the
finger terminals of one FET tied together. Gate, body, well and supply nets
become single nodes. The capacitors come from the capacitance-only pass,
because the resistance pass lumps every piece's capacitance to the substrate
and loses the coupling between drain and source fingers. Inner nets and
devices keep their schematic paths (xs1.g1, xs1.n1, xs1.xrg1), so every
bench probes the same names on both views. Each FET's fingers are tied
together, which reads the resistance of its contacts in parallel.

The table below compares ``core_loss`` (ANT to RF1 at 2 GHz, core alone,
without sw_wells) on the merged netlist, with Magic's well overlap kept as
the sw_core configuration has it, against signoff's RC extraction. Both were
run from the same layout by hand with the bench's own deck.

======== ================ =============== ===============
corner   merged, loss     RC extraction   difference
======== ================ =============== ===============
tt       0.988 dB         0.985 dB        +0.003 dB
ss_hot   1.190 dB         1.182 dB        +0.008 dB
======== ================ =============== ===============

Return loss agrees within 0.04 dB and the ANT capacitance within 3 fF.
Isolation reads 33.3 dB against 29.1 dB at tt. In signoff's RC netlist the
VSS band of each shunt arm reaches the VSS port only through the substrate
(18 kohm from a shunt FET's source), while the merged netlist joins every
labelled VSS piece at its label, as the level above does. The DC resistance
from ANT to RF1 with the series channels shorted is 3.26 ohm on the merged
netlist and 3.28 ohm on the RC extraction.

The idle bench took 93 s of CPU at tt on the merged netlist against 71 s on
the schematic core, both alone on the machine. Spreading each capacitor over
eight nodes of its net instead of one moved the core's loss by 0.0001 dB and
cost 15% more CPU, and keeping the resistance of gate, body and well nets
cost 45% more.

2. Well junctions counted once (DR-1)
-------------------------------------

Magic gives each p-well to deep n-well and each deep n-well to substrate
junction as a linear overlap capacitance, 2567 fF in all, while sw_wells
holds the same junctions as biased diodes. The table below gives sparams at
ss_hot (``signoff sim signoff/gemthrow.toml sparams --corner ss_hot``), on the
merged netlist with and without the overlap capacitance, both with sw_wells,
against the schematic core with the diodes alone (clean-clone CI run of
cc913c2).

==================================== =========== ========== ===========
core                                 return loss loss       path shunt
==================================== =========== ========== ===========
schematic, diodes alone              10.83 dB    1.10 dB    560 fF
extracted, overlap kept and diodes   7.07 dB     1.61 dB    956 fF
extracted, overlap dropped (built)   8.28 dB     1.46 dB    796 fF
==================================== =========== ========== ===========

With both, return loss falls 3.8 dB below the schematic, far outside the
0.5 dB that DR-1 allows, so ``make extracted`` drops the overlap
capacitance (``--no-well-overlap``). The 2.5 dB that remain are the drawn
core's own capacitance (section 3). The ``core_loss`` row of the sw_core
configuration, which runs without sw_wells, keeps the overlap capacitance.

3. Loss and return loss on the drawn core
-----------------------------------------

On the merged netlist the drawn core misses two locked rows at ss_hot, loss
(1.46 dB against at most 1.2) and return loss (8.28 dB against at least 10),
and return loss also at tt (9.09 dB). The loss added by the layout is the
contact resistance of ``core-layout.rst``. The return loss is set by the
shunt capacitance on the path, which the drawn core raises from 560 fF to
796 fF. Removing classes of extracted capacitors one at a time from the core
alone at ss_hot (``core_loss`` deck, merged netlist) shows where the extra
220 fF at ANT sits.

================================= ==================
capacitors removed                ANT input (core)
================================= ==================
none                              365 fF
RF nets to VSS                    268 fF
drain to source (finger coupling) 301 fF
gate couplings                    334 fF
body couplings                    352 fF
well couplings                    352 fF
all extracted capacitors          145 fF
================================= ==================

The series width was then traded on the extraction (section 6 of the
architecture), each point a full ``make layout extracted`` and sparams at
ss_hot.

=========== ========= =========== =========== ============
attempt     width     loss        return loss path shunt
=========== ========= =========== =========== ============
1 (built)   520 um    1.458 dB    8.28 dB     796 fF
2           440 um    1.574 dB    8.60 dB     738 fF
3           600 um    1.387 dB    7.98 dB     850 fF
=========== ========= =========== =========== ============

Return loss moves by only 0.6 dB over the range, because most of the path
capacitance does not scale with the series width, and loss moves the other
way. No width meets both rows. Meeting 10 dB at 3 GHz would need the path
back near the schematic's 560 fF, so the drawn core could add almost nothing
to the schematic, where the architecture allowed 40 fF and the layout adds
about 220 fF. Both rows stay listed in signoff/pending with these figures.
