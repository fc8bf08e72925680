Rail blocks at the crossings of the ranges
==========================================

The runs in this note were made with the divider at 0.6 VDD, before it was
set to 0.545 VDD (stack-rebalance.rst, section 5), and have not been
repeated since.

1. Corners
----------

The level shifter, the pump slice and the rail sense were run once at each
corner below, none of which is a sign-off corner. They come from a scratch
copy of signoff/gemthrow.toml with added corners, run as `signoff sim
CONFIG BENCH --corner CORNER` on the schematic. Passives are nominal unless
named.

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

2. Results
----------

Every block works at every crossing, and none needed a change. The level
shifter figures come from the level_shifter bench (VNEG held at -0.6 VDD
through 5 kohm into 100 pF), the trip levels from the vneg_sense bench
(VNEG ramped by under 3 mV a decision), and the pump figures from the
cp_slice bench with the shortest gap (gap_side = 1, the design value).

=============  ========  ========  ==========  =========  =========  ==========  ==========
corner         LS rise   LS fall   LS charge,  fine trip  coarse     slice VNEG  slice IDD
               (ns)      (ns)      fall (pC)   (V)        short (%)  (V)         (uA)
=============  ========  ========  ==========  =========  =========  ==========  ==========
ss_m40_lo      2.71      1.11      5.28        -0.976     4.65       -1.298      6.0
ss_85_lo       3.25      0.90      5.31        -0.979     4.93       -1.283      6.6
ff_m40_lo      1.95      0.75      5.30        -0.979     4.93       -1.286      6.4
ff_85_lo       2.41      0.67      5.34        -0.979     4.93       -1.268      8.2
sf_m40_lo      2.61      1.17      5.31        -0.976     4.65       -1.300      6.0
fs_m40_lo      2.20      0.79      5.28        -0.979     4.92       -1.288      6.2
ss_cold_rclo   2.71      1.11      5.28        -0.976     4.65       -1.237      6.1
ff_hot_rchi    1.79      0.54      6.59        -1.196     4.93       -1.667      17.6
=============  ========  ========  ==========  =========  =========  ==========  ==========

The trip levels are quantised by the ramp to about 3 mV. The level shifter
draws 0.14 to 0.29 pC from VNEG on a rising flip, and its static current
from VDD is at most 96 nA (ff_hot_rchi). The non-overlap gap of the slice
is 0.54 to 0.94 ns.

3. Level shifter over mismatch
------------------------------

At sf_m40_lo, with VNEG settled at -0.97 V, 8 fixed-seed mismatch samples
gave a rising flip of 2.45 to 2.67 ns and a falling flip of 1.12 to 1.19 ns,
against 50 ns. Each falling flip drew 5.31 pC from VNEG (5.307 to
5.315 pC) and each rising flip 0.17 to 0.18 pC. This is the recorded run of
review item DR-7, with the block's well junctions in the netlist.
