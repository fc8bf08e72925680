Drawn switch core
=================

1. Layout
---------

``layout/sw_core.tcl`` draws sw_core in Magic (``make layout``, written to
``build/layout``). Every FET, body diode, resistor and MIM comes from the
kit's generators. Each throw is drawn once and turned by 0, 90, 180 and 270
degrees about the ANT star, so the four series arms see the same metal 5
strap (12 um wide, 36 um to each arm). Each series arm stacks its four FETs
along the current, so the metal 1 buses between FETs carry no current
sideways, and the A and B bands carry metal 1 to metal 5. Each shunt arm sits
above its series arm on the RF strap. The resistors lie left of each deep
n-well over the p-substrate, which is tied to VSS under every shunt VSS band.
VDD and VSS are labelled in every arm and joined by the level above.

The sign-off configuration is ``signoff/sw_core.toml`` (``make
signoff-core``). DRC (KLayout and Magic) and LVS are clean, and the area is
98245 um2. The loss row uses Magic's RC extraction, which takes 27 s.

2. Loss of the core alone
-------------------------

The table below gives ``core_loss.il_2g0_db`` (ANT to RF1 at 2 GHz, throw 1
on), on the schematic and on the RC extraction, without sw_wells in either.

======== ========= =========== ============
corner   schematic RC extract  limit
======== ========= =========== ============
tt       0.63 dB   0.98 dB     at most 1.2
ss_hot   0.82 dB   1.18 dB     at most 1.2
ss_cold  0.63 dB   1.00 dB     at most 1.2
ff_hot   0.72 dB   1.06 dB     at most 1.2
======== ========= =========== ============

The drawn core adds 0.34 to 0.36 dB at every corner, against the plan's
0.1 dB. Two causes were found.

* Contact resistance. The RC extraction reads 3.28 ohm from ANT to RF1 with
  the series channels shorted, 0.70 ohm of it per FET. Most of that is the
  licon rows (185 ohm a cut in Magic's technology file), which the FET model
  does not hold. At the minimum finger pitch one licon column is all that
  fits, so the figure scales with 1/W and no strap change removes it.
* Finger coupling. The interleaved drain and source columns (metal 1 and li
  at 0.48 um pitch) add about 80 fF drain to source on every series FET. The
  input capacitance at ANT of the core alone goes from 133 fF to 566 fF at
  tt with Magic's well overlap capacitances, and isolation of the core alone
  falls from 36.1 to 28.5 dB at ss_hot.

The schematic needs both terms, or the series width must be traded against
them with the width sweep on the extraction.

3. Failures met
---------------

Doubled well capacitance
   The first core_loss bench included sw_wells and read 1.23 to 1.51 dB.
   Magic's extraction already holds every p-well to deep n-well and deep
   n-well to substrate junction as linear overlap capacitance (0.12 fF/um2),
   so the diodes counted them twice. The bench now leaves sw_wells out. The
   whole-circuit benches include sw_wells through the gemthrow top, so they
   need the project's own extraction with the overlap capacitance removed.

Ring corners
   Tap strips inset from the corners of the deep n-well ring left diffusion
   slivers under 0.15 um (diff/tap.1) and li gaps under 0.17 um (li.3). The
   strips now run the full length of each side and overlap at the corners.

Turned MIM
   The kit's MIM cell has a fixed bounding box that leaves out its bottom
   plate contact, and ``getcell`` aligns that box. Turned by 180 or 270
   degrees the MIM landed on the A band, and Magic reported overlapping
   subcell layers. The script now centres the drawn extent of every placed
   device on its intended point.

Shared contact rows
   Magic's RC extraction gives each finger half the cuts of a contact row that
   two fingers share, which reads about 30% above an estimate over all the
   cuts. The strap file of the layout script follows the extraction, and
   ``tests/test_core_straps.py`` holds it within 10% (3.14 ohm against
   3.28 ohm).

4. Extraction size
------------------

The flat extraction holds 2088 MOSFETs (2048 nfet_01v8 fingers and 40 body
diodes) and 88 resistors, and the RC extraction has about 43000 resistors.
The sparams bench at tt took 905 s of CPU with the capacitance-only
extraction (36 s on the schematic) and 3.5 GB of memory, and with RC it was
stopped after 630 s. The whole-circuit benches therefore simulate a
merged-finger netlist of the RC extraction (doc/notes/extracted-core.rst).
