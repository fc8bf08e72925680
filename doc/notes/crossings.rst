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
at 1.98 V with tt at -40, 27 and 85 C, ss and ff at -40 and 85 C, and sf
and fs at -40 C (section 3).

2. Rail blocks
--------------

The level shifter figures come from the level_shifter bench (VNEG held at
-0.545 VDD through 5 kohm into 100 pF, run cross_level_shifter), the trip
levels and decision time from the vneg_sense bench (VNEG ramped by about
3 mV a decision, with the 26 um coarse tap of rail-level-mismatch.rst,
runs b3_xvs_CORNER, for example b3_xvs_ss_m40_lo), and the pump figures
from the cp_slice bench with the shortest gap (gap_side = 1, the design
value, run cross_cp_slice). They are listed below.

=============  =======  =======  ==========  =========  =========  =========  ==========  ==========
corner         LS rise  LS fall  LS charge,  fine trip  coarse     decision   slice VNEG  slice IDD
               (ns)     (ns)     fall (pC)   (V)        short (%)  (ns)       (V)         (uA)
=============  =======  =======  ==========  =========  =========  =========  ==========  ==========
ss_m40_lo      2.79     1.10     5.09        -0.884     6.07       18.2       -1.298      6.0
ss_85_lo       3.34     0.89     5.12        -0.889     6.59       4.3        -1.283      6.6
ff_m40_lo      2.01     0.74     5.11        -0.886     6.32       7.9        -1.286      6.4
ff_85_lo       2.49     0.66     5.15        -0.889     6.88       3.1        -1.268      8.2
sf_m40_lo      2.63     1.14     5.12        -0.884     6.06       12.7       -1.300      6.0
fs_m40_lo      2.28     0.78     5.09        -0.886     6.32       8.7        -1.288      6.2
ss_cold_rclo   2.79     1.10     5.09        -0.886     6.06       20.4       -1.237      6.1
ff_hot_rchi    1.85     0.54     6.35        -1.077     6.94       1.5        -1.667      17.6
=============  =======  =======  ==========  =========  =========  =========  ==========  ==========

Every block works at every crossing. The fine trip lies between 0.544 and
0.549 VDD and the coarse trip 6.1 to 6.9% short of it, both nominal. The
slowest decision (20.4 ns, ss_cold_rclo) is within the 50 ns after which
cp_clock samples it. The level shifter holds no res_high_po or MIM, so
ss_cold_rclo repeats ss_m40_lo there. It draws 0.13 to 0.27 pC from VNEG
on a rising flip, and its static current from VDD is at most 96 nA
(ff_hot_rchi). The non-overlap gap of the slice is 0.54 to 0.94 ns. The
slice figures match the 0.6 VDD runs, since the slice bench holds no
divider.

3. On-gate supply
-----------------

The gate_supply bench runs the block alone with no load. Its level at the
crossings and at high supply is listed below, with the present clamp of two
240/1 um diode-connected PMOS (runs gs_CORNER, for example gs_tt_27_hi) and
with the earlier 80 um clamp (run cross_gate_supply). The 1.98 V corners
at 85 C with nominal res and cap were added as ff_85_hi, tt_85_hi and
ss_85_hi.

=============  =======  ======  =======  ===========  ===========  ===========
corner         process  VDD     temp     VGON         clamp (uA)   VGON, 80 um
=============  =======  ======  =======  ===========  ===========  ===========
ss_m40_lo      ss       1.62 V  -40 C    1.620 V      0.00         1.620 V
ss_85_lo       ss       1.62 V  85 C     1.606 V      1.20         1.615 V
ff_m40_lo      ff       1.62 V  -40 C    1.620 V      0.01         1.620 V
ff_85_lo       ff       1.62 V  85 C     1.569 V      4.13         1.598 V
sf_m40_lo      sf       1.62 V  -40 C    1.620 V      0.00         1.620 V
fs_m40_lo      fs       1.62 V  -40 C    1.620 V      0.02         1.620 V
ss_cold_rclo   ss       1.62 V  -40 C    1.620 V      0.00         1.620 V
ff_hot_rchi    ff       1.98 V  85 C     1.740 V      17.21        1.824 V
ff_85_hi       ff       1.98 V  85 C     1.750 V      18.72        1.845 V
ff_m40_hi      ff       1.98 V  -40 C    1.970 V      0.83         1.977 V
tt_85_hi       tt       1.98 V  85 C     1.807 V      14.30        1.878 V
tt_27_hi       tt       1.98 V  27 C     1.921 V      5.02         1.953 V
tt_m40_hi      tt       1.98 V  -40 C    1.977 V      0.28         1.979 V
ss_85_hi       ss       1.98 V  85 C     1.856 V      10.31        1.914 V
ss_m40_hi      ss       1.98 V  -40 C    1.979 V      0.08         1.980 V
sf_m40_hi      sf       1.98 V  -40 C    1.980 V      0.02         1.980 V
fs_m40_hi      fs       1.98 V  -40 C    1.956 V      2.14         1.970 V
=============  =======  ======  =======  ===========  ===========  ===========

At 1.62 V VGON is within 15 mV of VDD except at ff and 85 C, where the
larger clamp now takes 51 mV. At 1.98 V the clamp holds VGON at 1.86 V or
less only at 85 C. At tt and 27 C it sits at 1.92 V, and at -40 C at 1.956
to 1.980 V for every process, so the on FETs would still exceed the 1.95 V
range at 20 dBm there (gate-supply-cold.rst). This case stands in
signoff/pending (gate_supply_process).

The diode pair has since been replaced by a referenced clamp, which holds
VGON between 1.803 and 1.810 V at these 1.98 V corners. Its levels are
listed in On-gate supply at high supply and low temperature, section 4.

4. Level shifter over mismatch
------------------------------

At sf_m40_lo, with VNEG settled at -0.97 V (the earlier 0.6 VDD ratio), 8
fixed-seed mismatch samples gave a rising flip of 2.45 to 2.67 ns and a
falling flip of 1.12 to 1.19 ns, against 50 ns. Each falling flip drew
5.31 pC from VNEG (5.307 to 5.315 pC) and each rising flip 0.17 to
0.18 pC. This is the recorded run of review item DR-7, with the block's
well junctions in the netlist. It has not been repeated at 0.545 VDD, where
the nominal flips above differ from the 0.6 VDD ones by under 0.1 ns.
