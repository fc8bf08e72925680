Throws bench run time
=====================

1. Failure
----------

In the last clean-clone CI run the throws bench's 12 runs (4 corners and 8
mismatch samples at ss_cold) took 6899 s of the 13,500 s that all benches
took together, about 51%. Its share must fall under a quarter without
dropping or weakening a row.

2. Cause
--------

The old deck simulated 15.8 us: 1.4 us of fast mode from a rail preset at
-0.5 VDD, a slow-mode hold of 2.3 us, and four throw changes 3 us apart,
each with a 35 ns tone. The figures below come from copies of its tt run
(run thr-prof, extracted core, rail blocks from the schematic) that count
the accepted time points.

=============================  ==============  ==================
part of the run                time points     points per us
=============================  ==============  ==================
fast mode, 0.1 to 1.5 us       3589            2560
slow-mode hold, 1.5 to 3.8 us  5903            2570
one throw step, 3 us           7400 to 7900    (with its tone)
one tone window, 35 ns         about 2270      65,000
whole run, 15.8 us             67,049          4240
=============================  ==============  ==================

The rail itself costs the same in every mode. In slow mode 240 of the
about 260 points of a CLK cycle fall within 10 ns of its two edges, where
the comparators decide and the slices switch (run thr-prof, scratch deck
s_base). A larger maximum step (20 ns instead of 5 ns) therefore saved
nothing: 10,389 points against 10,546 over 3 us (scratch deck s_tmax).

Three settings multiply this cost. The deck sets reltol=1e-4, and ngspice
also sets trtol to 1 by itself because the deck holds XSPICE devices (its
log says "Reducing trtol to 1 for xspice 'A' devices"). Over the same 3 us
the default reltol took 4640 points and 21.1 s against 10,546 points and
42.9 s (scratch decks s_rel3 and s_base, both with KLU). The solver was
Sparse, and KLU took 230 s against 340 s of analysis time for the whole
old deck with the same steps (67,049 against 66,989 points, run thr-prof).

The slow-mode hold cannot simply be cut. After the pump starts, the
comparators' kickback builds up on the divider taps (about 560 kohm and
1.1 pF) and moves the fine trip from about -0.53 VDD to -0.548 VDD, so a
rail preset close to the level still follows the trip for about 1.5 us.
With the pump enabled from the operating point and the rail preset at
-0.53 VDD, the mean of VNEG at tt was -0.9821, -0.9849 and -0.9863 V over
1.5 to 2.0, 2.0 to 2.5 and 3.0 to 3.5 us (scratch deck eB, no throw
changes). The old deck's own window read -0.9853 V.

The sequencer's outputs are also undefined in the operating point, and the
level shifters settle at the first step. At tt this took VGON from 1.787
to 1.570 V, back within 2% after 0.6 us (scratch deck eB), and at ff_hot
it took VNEG from -1.049 to -1.017 V (run thr-f4-ff_hot).

3. Fix
------

The bench keeps its four throw changes and every row's measure. The
changes are listed below.

================================  =====================  ========================
item                              old deck               new deck
================================  =====================  ========================
pump start                        EN at 100 ns, FAST     EN and slow mode from
                                  to 1.5 us              the operating point
rail preset                       -0.50 VDD              -0.53 VDD
slow-mode level window            3.2 to 3.7 us          1.9 to 2.4 us
reset release                     3.8 us                 2.5 us
throw changes apart               3 us                   2.6 us
tone window and reading           35 ns, rms over 10 ns  15 ns, fundamental over
                                                         4 periods on a grid of
                                                         period/30
reltol, maximum step              1e-4, 5 ns             default, 20 ns
solver                            Sparse                 KLU
VGON level for recovery           value at the change    mean of the 2 CLK
                                                         periods before it
VGON recovery band                1%                     2%
run length                        15.8 us                12.9 us
================================  =====================  ========================

BOOST still ends 2.35 us after each change of SEL, so every change is
followed by 2.5 CLK periods of slow mode before the next one. In every run
below VNEG was back within 2% of its level at most 1.46 us after a change,
after which the coarse decision keeps slices 1 to 3 stopped and the fine
decision alone regulates the rail, as in slow mode. Overshoot and recovery
are judged from the change to 10 ns before the next change, as before, and
the tone follows the end of BOOST, as before.

Fast mode is left to the wakeup bench. From the preset, FAST only adds one
four-slice event at the first CLK edge, which took the rail 0.9% past the
trip and left it to bleed back for about 1 us (scratch deck eA).

The tone is read as its 1.9 GHz component, from the in-phase and
quadrature integrals over exactly four periods. Without the grid, the
default reltol moved the rms reading by 0.045 dB (runs thr-ref-tt and
thr-tol-tt). The grid's breakpoints cost about four points per grid
interval, so the reading was cut from ten periods at period/60 to four
periods at period/30, which moved the loss by at most 0.006 dB (runs
thr-fin-tt, thr-f4-tt and thr-g30-tt). The rms of the whole waveform read
throws 3 and 4 0.03 dB worse than throws 1 and 2 in the new timing, and
the fundamental does not show that split (run thr-quad-tt). Its cause was
not traced.

The VGON measures use only the top-level net ``xdut.vgon``, so they hold
for any on-gate supply. The level before a change is the mean over two
whole CLK periods, so that a clocked supply's ripple drops out. The bench
also prints vgon_settling_pct, the difference between the two halves of
the slow-mode window, to show that VGON has settled before the first
change.

4. Tolerance check
------------------

The default reltol was judged on the new timing with changes 2.7 us
apart, the period/60 grid and a ten-period rms reading, against
reltol=1e-4 with a 5 ns maximum step, both with KLU (runs thr-refg-CORNER
against thr-new-CORNER, extracted core, rail blocks from the schematic). The figures are listed below.

==================  ====================  ====================  ====================  ====================
figure              tt, 1e-4              tt, default           ff_hot, 1e-4          ff_hot, default
==================  ====================  ====================  ====================  ====================
routed_throws       4                     4                     4                     4
loss_rf1..4_db      1.1545 1.1545         1.1546 1.1546         1.2393 1.2386         1.2394 1.2387
                    1.1852 1.1869         1.1853 1.1870         1.2694 1.2710         1.2696 1.2711
rejection_db        31.186                31.180                30.970                30.964
series_gap_ns       305.28                305.26                304.00                304.05
vneg_at_tone_v      -0.98431              -0.98430              -1.07939              -1.07815
vneg_slow_v         -0.98494              -0.98355              -1.07955              -1.07839
slow_settling_pct   0.364                 0.070                 0.081                 0.340
vneg_overshoot_pct  0.814                 0.885                 0.881                 0.979
recovery_us         1.2517                1.2514                1.4515                1.4513
boost_us            2.3521                2.3522                2.3521                2.3521
vgon_settling_pct   0.007                 0.008                 -0.087                -0.090
vgon_droop_v        0.2071                0.2074                0.2133                0.2135
vgon_recovery_us    1.4008                1.4008                1.7832                1.7775
CPU (s)             292                   164                   288                   187
==================  ====================  ====================  ====================  ====================

Loss, rejection and gap agree within 0.0002 dB, 0.01 dB and 0.05 ns,
recovery and BOOST within 1 ns, and the VGON figures within 0.3 mV and
6 ns. The slow-mode level moves by 1.2 to 1.4 mV (0.14%), which is under
the 6 to 8 mV sawtooth of slice-0 regulation, and the overshoot, measured
against it, by 0.07 and 0.10 percentage points against a limit of 5%.

5. Results
----------

The old deck's runs are sim-thr-base (tt), sim-thr-base-ss_cold and
sim-thr-base-ff_hot, and the new deck's are sim-thr-g30-tt, sim-thr-g30-ff_hot
and sim-thr-g30-mc-ss_cold (its nominal run), all on the extracted core
with the rail blocks from the schematic. The old vgon_recovery_us counts
1% from the value at the change, the new one 2% from the mean before it.
Every figure is listed below.

==================  ==========  ==========  ==========  ==========  ==========  ==========
figure              tt, old     tt, new     ss_cold,    ss_cold,    ff_hot,     ff_hot,
                                            old         new         old         new
==================  ==========  ==========  ==========  ==========  ==========  ==========
routed_throws       4           4           4           4           4           4
loss_rf1_db         1.1766      1.1557      1.2168      1.1955      1.2614      1.2409
loss_rf2_db         1.1767      1.1558      1.2164      1.1951      1.2605      1.2401
loss_rf3_db         1.1759      1.1601      1.2156      1.2003      1.2597      1.2437
loss_rf4_db         1.1775      1.1617      1.2174      1.2022      1.2613      1.2452
rejection_db        31.151      31.205      30.501      30.559      30.943      30.987
series_overlap_ns   0           0           0           0           0           0
series_gap_ns       305.36      305.09      312.30      312.13      303.76      303.37
vneg_at_tone_v      -0.98414    -0.98430    -0.87937    -0.88031    -1.07986    -1.07873
vneg_slow_v         -0.98533    -0.98355    -0.87999    -0.88072    -1.08162    -1.07839
slow_settling_pct   -0.214      0.070       0.250       0.262       -0.186      0.340
vneg_overshoot_pct  0.733       0.941       0.757       0.831       0.784       0.854
recovery_us         1.152       1.252       1.152       1.053       1.451       1.451
boost_us            2.352       2.352       2.352       2.352       2.352       2.352
vgon_settling_pct               0.008                   0.021                   -0.090
vgon_droop_v        0.2080      0.2072      0.1725      0.1710      0.2138      0.2135
vgon_recovery_us    1.619       1.401       1.734       1.473       1.893       1.777
time points         66,989      23,530                  24,411                  23,346
iterations          225,425     91,224                  102,592                 92,450
CPU (s)             467         135         465         197         468         147
==================  ==========  ==========  ==========  ==========  ==========  ==========

The old step counts come from run thr-prof, which repeated the old tt
deck. The new ss_cold CPU figure is ngspice's own analysis time, because
signoff ran that corner among the mismatch samples. The shorter tone moved
the loss by 0.015 to 0.022 dB at every corner, which is the old
ten-nanosecond rms reading against the fundamental (section 3). The rail figures move by the 0.14% of section 4
and by the earlier level window, and recovery at tt by one CLK period.

The new deck takes 0.40 times the old one's iterations at tt, and KLU
takes 0.68 times Sparse's time per iteration (run thr-prof), so a run
costs about 0.27 of the old one. The CPU times above were taken with four
to seven other ngspice runs on the machine, and only their ratio within a
side-by-side run means much. Run side by side with signoff's start-up file
(run thr-ab, plain ngspice on the decks that signoff wrote at tt), the old
deck took 675 s, and the new one 210 s and then 173 s in two runs one
after the other beside it, 0.31 and 0.26 of the old time. At 0.27 the
bench's 12 runs would take about 1890 of 8490 s in CI (22%), and at 0.31
about 2140 of 8740 s (24.5%).

6. Mismatch
-----------

The throws bench was run over 8 fixed-seed samples at ss_cold (`signoff sim
signoff/gemthrow.toml throws --corner ss_cold --samples 8 --seed 1 -j 2`,
run sim-thr-g30-mc-ss_cold, extracted core, rail blocks from the
schematic). Each sample's figures are listed below. VNEG at the tones is
the shallowest of the four.

=========  ===========  ===========  ==========  ===========  ==========  =========  ===========  ==========
sample     slow-mode    VNEG at      settling    overshoot    recovery    gap        rejection    VGON
           level (V)    tones (V)    (%)         (%)          (us)        (ns)       (dB)         recovery
                                                                                                  (us)
=========  ===========  ===========  ==========  ===========  ==========  =========  ===========  ==========
nominal    -0.8807      -0.8803      0.26        0.83         1.05        312.1      30.56        1.473
1          -0.8756      -0.8742      -0.05       0.63         0.75        312.3      30.54        1.473
2          -0.9005      -0.8991      -0.06       0.72         1.15        311.9      30.57        1.476
3          -0.8784      -0.8792      0.55        0.93         1.05        311.9      30.55        1.467
4          -0.8890      -0.8906      -0.22       0.95         1.15        312.4      30.55        1.469
5          -0.8744      -0.8736      0.26        0.78         1.15        311.7      30.55        1.472
6          -0.8833      -0.8853      -0.07       1.00         1.05        311.7      30.57        1.471
7          -0.8675      -0.8677      0.26        0.85         1.05        311.0      30.54        1.465
8          -0.8757      -0.8752      -0.05       0.82         1.05        311.9      30.56        1.474
=========  ===========  ===========  ==========  ===========  ==========  =========  ===========  ==========

Every sample routes the four throws with no series overlap and one arm on,
so function_mismatch holds. The overshoot stays at 1.0% or less and the
recovery at 1.15 us or less. The settling within the slow-mode window,
-0.22 to 0.55%, lies in the range of the old deck's samples at ff_hot
(-0.19 to 0.79%, rail-level-mismatch.rst section 9), and VNEG at every
tone lies within 0.3% of the sample's level. The samples took 152 to
217 s of analysis time each, two at a time. The same samples with changes
2.7 us apart and the period/60 grid (run sim-thr-f4-mc-ss_cold) gave the
same levels and settling, overshoot of 0.60 to 1.06% and recovery of 0.75
to 1.15 us.

7. Open items
-------------

The following points are not settled by the runs above.

- At ff_hot the slow-mode window still catches the end of the approach
  that follows the level shifters' first settling (section 2), so its
  level reads -1.0784 V against the old -1.0816 V, with 0.34% of settling
  left in the window. A window 0.3 us later would cost about 2% of the
  run.
- The on-gate supply that is being redesigned starts VGON from VDD less a
  threshold in the operating point. The bench gives it 1.9 us before the
  slow-mode window, and vgon_settling_pct shows whether it has settled
  there. The measures were run only with the present clamped supply.
- The share of CI time rests on the estimate of section 5. The next CI
  run gives the measured figure.
