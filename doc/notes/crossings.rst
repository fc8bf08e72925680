Rail blocks at the crossings of the ranges
==========================================

1. Corners
----------

The level shifter, the pump slice, the rail sense and the on-gate supply
were run once at each corner below, none of which is a sign-off corner.
The runs use a scratch configuration that includes signoff/gemthrow.toml
and adds these corners, run as `signoff sim CONFIG BENCH --corner CORNER`
on the schematic, with the divider at 0.545 VDD and the comparator of
rail-level-mismatch.rst. Passives are nominal unless named, and res and
cap are set through the corner, since signoff ties them to it.

=============  =======  ======  =======  ============
corner         process  VDD     temp     res and cap
=============  =======  ======  =======  ============
ss_m40_lo      ss       1.62 V  -40 C    nominal
ss_85_lo       ss       1.62 V  85 C     nominal
ff_m40_lo      ff       1.62 V  -40 C    nominal
ff_85_lo       ff       1.62 V  85 C     nominal
sf_m40_lo      sf       1.62 V  -40 C    nominal
fs_m40_lo      fs       1.62 V  -40 C    nominal
ss_cold_rclo   ss       1.62 V  -40 C    low
ff_hot_rchi    ff       1.98 V  85 C     high
=============  =======  ======  =======  ============

The on-gate clamp matters only at high supply, so gate_supply was also run
at 1.98 V with tt at -40, 27 and 85 C, ss at -40 and 85 C, sf, fs and ff at
-40 C (section 3).

2. Rail blocks
--------------

The level shifter figures come from the level_shifter bench (VNEG held at
-0.545 VDD through 5 kohm into 100 pF, run cross_level_shifter), the trip
levels and decision time from the vneg_sense bench (VNEG ramped by about
3 mV a decision, run cross_vneg_sense), and the pump figures from the
cp_slice bench with the shortest gap (gap_side = 1, the design value, run
cross_cp_slice). They are listed below.

=============  =======  =======  ==========  =========  =========  =========  ==========  ==========
corner         LS rise  LS fall  LS charge,  fine trip  coarse     decision   slice VNEG  slice IDD
               (ns)     (ns)     fall (pC)   (V)        short (%)  (ns)       (V)         (uA)
=============  =======  =======  ==========  =========  =========  =========  ==========  ==========
ss_m40_lo      2.79     1.10     5.09        -0.884     4.34       20.7       -1.298      6.0
ss_85_lo       3.34     0.89     5.12        -0.889     4.87       4.4        -1.283      6.6
ff_m40_lo      2.01     0.74     5.11        -0.886     4.59       10.9       -1.286      6.4
ff_85_lo       2.49     0.66     5.15        -0.889     4.87       3.5        -1.268      8.2
sf_m40_lo      2.63     1.14     5.12        -0.884     4.31       16.2       -1.300      6.0
fs_m40_lo      2.28     0.78     5.09        -0.886     4.60       9.3        -1.288      6.2
ss_cold_rclo   2.79     1.10     5.09        -0.887     4.35       24.9       -1.237      6.1
ff_hot_rchi    1.85     0.54     6.35        -1.077     5.20       1.5        -1.667      17.6
=============  =======  =======  ==========  =========  =========  =========  ==========  ==========

Every block works at every crossing. The fine trip lies between 0.544 and
0.549 VDD and the coarse trip 4.3 to 5.2% short of it, both nominal. The
slowest decision (24.9 ns, ss_cold_rclo) is within the 50 ns after which
cp_clock samples it. The level shifter holds no res_high_po or MIM, so
ss_cold_rclo repeats ss_m40_lo there. It draws 0.13 to 0.27 pC from VNEG
on a rising flip, and its static current from VDD is at most 96 nA
(ff_hot_rchi). The non-overlap gap of the slice is 0.54 to 0.94 ns. The
slice figures match the 0.6 VDD runs, since the slice bench holds no
divider.

3. On-gate supply
-----------------

The gate_supply bench runs the block alone with no load (run
cross_gate_supply). Its level at the crossings and at high supply is
listed below.

=============  =======  ======  =======  =========  ===========
corner         process  VDD     temp     VGON       clamp (uA)
=============  =======  ======  =======  =========  ===========
ss_m40_lo      ss       1.62 V  -40 C    1.620 V    0.00
ss_85_lo       ss       1.62 V  85 C     1.615 V    0.43
ff_m40_lo      ff       1.62 V  -40 C    1.620 V    0.00
ff_85_lo       ff       1.62 V  85 C     1.598 V    1.77
sf_m40_lo      sf       1.62 V  -40 C    1.620 V    0.00
fs_m40_lo      fs       1.62 V  -40 C    1.620 V    0.01
ss_cold_rclo   ss       1.62 V  -40 C    1.620 V    0.00
ff_hot_rchi    ff       1.98 V  85 C     1.824 V    11.15
tt_m40_hi      tt       1.98 V  -40 C    1.979 V    0.10
tt_27_hi       tt       1.98 V  27 C     1.953 V    2.31
tt_85_hi       tt       1.98 V  85 C     1.878 V    8.44
ss_m40_hi      ss       1.98 V  -40 C    1.980 V    0.03
ss_85_hi       ss       1.98 V  85 C     1.914 V    5.52
sf_m40_hi      sf       1.98 V  -40 C    1.980 V    0.01
fs_m40_hi      fs       1.98 V  -40 C    1.970 V    0.87
ff_m40_hi      ff       1.98 V  -40 C    1.977 V    0.30
=============  =======  ======  =======  =========  ===========

At 1.62 V VGON is within 22 mV of VDD everywhere, as intended. At 1.98 V
the clamp holds VGON under 1.88 V only when it is hot and typical or fast.
Cold, or at ss and 85 C, or at tt and 27 C, VGON is 1.91 to 1.98 V, and the
on FETs would then exceed the 1.95 V range at 20 dBm
(gate-supply-cold.rst). This case stands in signoff/pending
(gate_supply_process).

4. Level shifter over mismatch
------------------------------

At sf_m40_lo, with VNEG settled at -0.97 V (the earlier 0.6 VDD ratio), 8
fixed-seed mismatch samples gave a rising flip of 2.45 to 2.67 ns and a
falling flip of 1.12 to 1.19 ns, against 50 ns. Each falling flip drew
5.31 pC from VNEG (5.307 to 5.315 pC) and each rising flip 0.17 to
0.18 pC. This is the recorded run of review item DR-7, with the block's
well junctions in the netlist. It has not been repeated at 0.545 VDD, where
the nominal flips above differ from the 0.6 VDD ones by under 0.1 ns.
