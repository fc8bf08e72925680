Regulated rail level over mismatch
==================================

1. Failure
----------

The comparators' offsets move the fine and coarse trip levels of VNEG by
more than the two-threshold scheme allows for. At the earlier 0.6 VDD
ratio the first ff_hot sample of the throws bench over fixed-seed mismatch
overshot the slow-mode level by 5.22% and recovered in 2.99 us, against
5% and 2 us. At the present 0.545 VDD ratio the vneg_sense bench gives
the spread below over 8 fixed-seed samples (schematic, `signoff sim
signoff/gemthrow.toml vneg_sense --corner CORNER --samples 8`, runs
before_vs_tt, before_vs_ss_cold and before_vs_ff_hot).

========  =================  ===========  ====================  ===============
corner    fine trip, mean    fine sigma   coarse short, range   coarse sigma
========  =================  ===========  ====================  ===============
tt        -1.000 V           23.7 mV      -0.29 to 9.50%        3.47%
ss_cold   -0.896 V           23.2 mV      -0.59 to 8.96%        3.38%
ff_hot    -1.107 V           29.4 mV      0.00 to 12.03%        4.15%
========  =================  ===========  ====================  ===============

A negative coarse short puts the coarse trip beyond the fine one, so FAST
and BOOST run slices 1 to 3 past the slow-mode level. The bench's old
ramp, which started at -0.52 VDD, missed the coarse trip of 2 of the 8
ff_hot samples, and it now starts at -0.44 VDD.

2. Cause
--------

A sigma of 24 mV on VNEG is 8 mV at the midpoint, whose gain from VNEG is
0.353. The kit's mismatch model for nfet_01v8 and pfet_01v8 is a threshold
shift alone, 3.4 and 5.9 mV um over the root of the gate area. The 2/0.5 um
input pair gives 8 mV between its two devices, and the 0.5/0.15 um latch
NMOS and 0.42/0.15 um reset NMOS give 17 and 19 mV, which the pair's small
gain before regeneration passes on to the input in part.

The reset devices matter because the two sides are released at slightly
different times when their thresholds differ. Enlarging the pair to 4/1 um
and the latch to 0.5 um length alone left the tt spread at 26.9 mV (run
after1_vs_tt), while reset devices of 1/0.5 um then brought it to 17.4 mV
(run expA_tt).

3. Fix
------

The comparator of attempt 2 (section 7) has an 8/1 um input pair, 2/0.5 um latch PMOS, 1/0.5 um
latch NMOS and reset devices, and an 8/0.15 um tail to keep the decision
fast. The larger pair kicks the divider taps harder, and with the old
divider it moved the fine trip from 0.548 to 0.563 VDD (run expE_nom). The
strip below the midpoint is therefore 855 um (was 880 um) and the coarse
tap 15 um (was 25 um), and the speed-up capacitors above the midpoint are
8 x 8 um to keep their ratio. A reference input on a copy of the taps'
capacitance (runs expC and expD) did not move the trip level and was not
kept. At nominal the fine trip is at 0.545 (ss_cold), 0.548 (tt) and
0.548 VDD (ff_hot), as before, and the coarse trip 4.3, 5.2 and 6.0% short
of it (run expF_nom).

The same 8 samples after attempt 2 are listed below (runs after_vs_tt,
after_vs_ss_cold and after_vs_ff_hot). The decision time is taken from
the falling CLK edge to the comparator output at the last decision that
asked for a pump cycle, where the input is within a few mV of the trip.

========  =================  ===========  ====================  ===============  ===============
corner    fine trip, mean    fine sigma   coarse short, range   coarse sigma     decision time
========  =================  ===========  ====================  ===============  ===============
tt        -0.993 V           18.2 mV      1.17 to 8.12%         2.52%            2.3 to 3.1 ns
ss_cold   -0.887 V           13.1 mV      1.17 to 6.79%         2.01%            9.6 to 38.6 ns
ff_hot    -1.093 V           22.8 mV      1.47 to 9.24%         2.77%            1.4 to 1.7 ns
========  =================  ===========  ====================  ===============  ===============

Every sample now keeps the coarse trip short of the fine one, but the fine
sigma stays at 1.5 to 2.1% of the level, not under 1%, and the distance
between the two trips can fall to 1.2%. The project row
rail_coarse_margin_mismatch asks for at least 2% over 8 samples at ss_cold
and ff_hot, and this change (attempt 2 of section 7) still misses it. Most
of the remaining offset comes from the 2/0.5 um latch PMOS (section 6).

The slowest decision at ss_cold, 38.6 ns, is within the 50 ns after which
cp_clock samples it.

4. Whole circuit
----------------

The startup bench was run with the comparator of attempt 2 and 8 fixed-seed samples
(`signoff sim signoff/gemthrow.toml startup --corner CORNER --samples 8`,
schematic, runs after_startup_ss_cold and after_startup_ff_hot). Its
slow-mode level is listed below, beside the earlier run at 0.6 VDD with
the old comparator.

========  ==========  =====================  ==========  ===============  ============  ====================
corner    nominal     samples                sigma       start-up (us)    ripple (mV)   earlier sigma (0.6)
========  ==========  =====================  ==========  ===============  ============  ====================
ss_cold   -0.882 V    -0.896 to -0.875 V     6.8 mV      13.45 to 13.86   7.2 to 7.9    15.3 mV
ff_hot    -1.081 V    -1.099 to -1.072 V     8.4 mV      10.97 to 11.45   8.8 to 14.5   24 mV
========  ==========  =====================  ==========  ===============  ============  ====================

On the whole circuit the level has a sigma of 0.77% of its value at both
corners over these 8 samples, and start-up and ripple stay well inside
their rows. The spread is half or less of that of the fine trip on the
vneg_sense bench, and section 6 shows that this comes from the samples'
draws, not from the circuit. The idle bench gives 8.91 uA of slow-mode
supply current at tt (run after_idle_tt, was 5.7 uA).

5. Throw changes over mismatch
------------------------------

The throws bench was run at ff_hot with the comparator of section 3 and 8
fixed-seed samples (extracted core, rail blocks from the schematic, `signoff
sim signoff/gemthrow.toml throws --corner ff_hot --samples 8`, run
thr_ff_hot). Each sample's figures are listed below. The overshoot and
recovery are the worst of the four throw changes, against the slow-mode
level that the same run measures from 2.2 to 2.7 us.

=========  ===============  ===========  ============  ==============  ==============  ===========
sample     slow-mode level  overshoot    recovery      throws routed   series gap      rejection
=========  ===============  ===========  ============  ==============  ==============  ===========
nominal    -1.0810 V        0.76%        1.05 us       4               305.1 ns        31.72 dB
1          -1.0796 V        0.77%        1.05 us       4               305.2 ns        31.72 dB
2          -1.0752 V        0.93%        0.85 us       4               304.9 ns        31.71 dB
3          -1.0798 V        0.98%        1.45 us       4               304.9 ns        31.72 dB
4          -1.0743 V        1.84%        1.25 us       4               304.9 ns        31.72 dB
5          -1.0701 V        1.00%        0.85 us       4               304.9 ns        31.71 dB
6          -1.0728 V        1.78%        0.85 us       4               305.3 ns        31.71 dB
7          -1.0839 V        2.11%        2.90 us       4               305.1 ns        31.72 dB
8          -1.0778 V        0.69%        1.05 us       4               304.8 ns        31.72 dB
=========  ===============  ===========  ============  ==============  ==============  ===========

Every sample routes the four throws with no series overlap, and the
overshoot stays under 2.2% against 5%. Sample 7 recovers in 2.90 us, against
2 us (the throw_change_recovery row, which judges the nominal run only), at
its first change. Its coarse trip sits 7.6% short of its fine trip (section
6), so fast mode stops early and slice 0 alone is still pumping the rail
through the bench's slow-mode window. VNEG reaches its trip, about -1.098 V,
only at 2.8 us, so the bench's level of -1.084 V is about 1.4% short of the
level that the rail then holds, and the first change counts the settled rail as
outside 2% until it has bled back. The later changes of the same sample
recover in 1.15 to 1.88 us. Attempt 4 of section 7 moves the coarse trip
about 2% further from the fine one, which lengthens this approach, and
the throws bench has not been run over mismatch with it. A slow-mode window
that starts once the rail has settled would judge such a sample against
its own level.

6. Fine trip against the whole circuit
--------------------------------------

The fine trip on the vneg_sense bench had a sigma of 13.1 mV (ss_cold) and
22.8 mV (ff_hot) over 8 samples, while the whole circuit's slow-mode level
had 6.8 and 8.4 mV. This was traced at ff_hot with scratch decks (run
trace, schematic) that hold vneg_sense alone under the same models, seeds
and start-up file as signoff. The kit draws one threshold shift per MOSFET
in netlist order, so seed N gives the comparators of the whole circuit
other thresholds than seed N gives those of the vneg_sense bench. Each
scratch deck sets the thresholds and resistors of vneg_sense to those of
one sample, either the bench's own or the whole circuit's, read from the
parsed deck of that sample. It then measures the fine trip twice: on the
bench's ramp (about 3 mV a decision), and in a slowly pumped loop with a
100 pF rail, a 720 kohm leak and a 0.8 pC packet at each rising CLK edge
after a decision that asked for one, which matches the whole circuit's
1.5 mV a cycle of leak and 6 to 8 mV packets. The loop trip is taken
between the shallowest VNEG that asked for no packet and the deepest that
asked for one. The same is read from the VNEG of each throws sample in
slow mode (run thr_ff_hot).

The scratch deck with the bench's own draws repeats the recorded bench
figures (13.1 mV and 1.17 to 6.78% short at ss_cold, against 13.1 mV and
1.17 to 6.79%, and 22.7 mV at ff_hot, against 22.8 mV), and with the
whole circuit's draws its loop trip follows the whole circuit's own within
0 to 4 mV. The trips in mV are listed below.

=========  ============  ================  ================  ================  ================
sample     whole         whole circuit's   whole circuit's   bench's draws,    bench's draws,
           circuit,      draws, ramp       draws, loop       ramp              loop
           loop
=========  ============  ================  ================  ================  ================
1          -1078.6       -1082.9           -1079.4           -1120.2           -1115.8
2          -1072.4       -1079.7           -1076.3           -1082.8           -1077.6
3          -1081.4       -1086.0           -1081.4           -1092.2           -1085.9
4          -1083.1       -1089.1           -1084.0           -1061.1           -1055.6
5          -1069.6       -1076.6           -1071.3           -1114.0           -1109.4
6          -1069.9       -1076.6           -1072.1           -1101.5           -1095.6
7          -1097.7       -1101.5           -1097.6           -1107.7           -1102.3
8          -1074.4       -1079.7           -1074.2           -1061.1           -1055.0
sigma      9.3           8.3               8.6               22.7              23.1
=========  ============  ================  ================  ================  ================

For the same thresholds the loop trip is 3.4 to 6.3 mV shallower than the
ramp trip, the same shift in every sample within the ramp's step of 3.1 mV. The ramp rate and the kickback's history therefore do not set the
spread. With the whole circuit's draws the bench gives the whole circuit's
spread, and with its own draws its own, so the difference lies in the two
sets of 8 draws.

Each device pair's part was then found by stepping one device's threshold
by 30 mV at nominal ff_hot. Per mV of threshold difference within the pair,
the fine trip moves on VNEG by the amounts below.

================================  ===========  ====================  ===========
device pair                       size (um)    VNEG per mV of        share, bench's
                                               threshold difference  draws (mV)
================================  ===========  ====================  ===========
input pair (xinm, xinp)           8/1          1.76                  4.4
latch PMOS (xlpdn, xlpup)         2/0.5        2.08                  19.3
latch NMOS (xlndn, xlnup)         1/0.5        0.31                  3.1
reset, outputs (xrsdn, xrsup)     1/0.5        0.21                  3.5
reset, pair drains (xrsxdn, ...)  1/0.5        0.21                  1.8
================================  ===========  ====================  ===========

The sum of these parts gives each sample's fine trip within a sigma of 2.7
mV (whole circuit's draws) and 2.8 mV (bench's draws). The latch PMOS sit
in series with the input pair and have an eighth of its gate area, so
they set most of the offset. In the bench's 8 draws their threshold
difference has a sigma of 9.3 mV, near the kit's 8.3 mV for this size, and
gives 19.3 mV on VNEG. In the whole circuit's 8 draws it happens to be 3.9
mV and gives 8.1 mV. The kit's coefficients put the fine trip's sigma at
about 18 mV (1.7%) at ff_hot for this comparator, so the whole circuit's
6.8 to 8.4 mV was a low estimate from 8 samples, and its slow-mode level
spreads as widely as the bench's trip. The ss_cold pair of figures was not
traced.

7. Coarse margin attempts
-------------------------

The row rail_coarse_margin_mismatch asks for the coarse trip to stop at
least 2% short of the fine trip in each of 8 fixed-seed samples at ss_cold
and ff_hot (vneg_sense bench, schematic). The attempts are listed below
with the worst sample at each corner.

=======  ===========================================  ==========  ==========  ====================
attempt  comparator and divider                       ss_cold     ff_hot      runs
=======  ===========================================  ==========  ==========  ====================
1        2/0.5 um input pair, 0.42/0.15 um reset,     -0.59%      0.00%       before_vs_CORNER
         25 um coarse tap
2        8/1 um pair, 1/0.5 um latch NMOS and reset,  1.17%       1.47%       after_vs_CORNER
         15 um coarse tap (section 3)
3        as 2, 8/0.5 um latch PMOS, 20 um coarse tap  2.92%       4.60%       a3_vs_CORNER
4        as 2, 26 um coarse tap                       3.21%       3.23%       b3_vs_CORNER
=======  ===========================================  ==========  ==========  ====================

Attempt 3 widened the latch PMOS, which set most of the offset (section 6),
from 2/0.5 to 8/0.5 um. A longer channel was tried first at nominal
(scratch, run trace): 4/1 and 8/1 um slowed the last decision at ss_cold
to 48 and 50 ns, against the 50 ns after which cp_clock samples it, and with
4/2 um PUMP never fell on the ramp, while 8/0.5 um gives 20 ns. The PMOS
alone left the worst sample at 2.04% at ss_cold (run trace), so the coarse
tap was also moved from 15 to 20 um below the midpoint, with the first
bottom segment shortened from 254 to 249 um to keep 855 um below the
midpoint. The wider PMOS add capacitance on the pair's drains, and the kick
then moved the fine trip at ff_hot from 0.547 to 0.553 VDD, while ss_cold
stayed at 0.546 VDD. At nominal the coarse trip was 4.90, 5.98 and 6.53%
short at ss_cold, tt and ff_hot (runs a3_vs_nom_CORNER). Over the same 8
samples (runs a3_vs_tt, a3_vs_ss_cold and a3_vs_ff_hot) it gave the figures
below.

========  =================  ===========  ====================  ===============  ===============
corner    fine trip, mean    fine sigma   coarse short, range   coarse sigma     decision time
========  =================  ===========  ====================  ===============  ===============
tt        -0.996 V           10.1 mV      3.76 to 7.63%         1.37%            2.8 to 3.8 ns
ss_cold   -0.888 V           8.5 mV       2.92 to 6.82%         1.35%            17.1 to 29.2 ns
ff_hot    -1.103 V           12.1 mV      4.60 to 8.59%         1.55%            1.7 to 2.1 ns
========  =================  ===========  ====================  ===============  ===============

The fine sigma fell to 1.0 to 1.1% of the level, and on the whole circuit
(extracted core, runs a3_BENCH_CORNER) start-up, ripple, wake-up, the
throw change and function held at tt, ss_cold and ff_hot, and the idle
current at tt was 10.8 uA. The compression bench at ff_hot, however,
stopped with VNEG under the tone 2.34% from its slow-mode level, against
2% (run a3_compression_ff_hot, 1.67% in the CI run of 983b464). It starts
the rail at -0.54 VDD and takes its slow-mode level from 450 to 950 ns, and
the rail, now 11 mV deeper at ff_hot, is still settling there (-1.059 V,
against -1.083 V under the tone). Attempt 3 was not kept. Widening the
latch PMOS is still the step that reduces the offset, once the kick's
corner dependence is taken out of the trip level.

Attempt 4 keeps the comparator of attempt 2 and its fine trip, and moves
only the coarse tap from 15 to 26 um below the midpoint (first bottom
segment 243 um). Both comparators keep their offsets, so the distance keeps
its sigma of 2.0 to 2.8%, and the nominal distance grows instead. At
nominal the fine trip is unchanged at 0.545, 0.548 and 0.547 VDD, and the
coarse trip sits 6.31, 6.88 and 7.47% short at ss_cold, tt and ff_hot, with
the last decision taking 19.1, 2.4 and 1.6 ns (runs b3_vs_nom_CORNER). Over
the 8 samples (runs b3_vs_ss_cold and b3_vs_ff_hot) it gives the figures
below.

========  =================  ===========  ====================  ===============  ===============
corner    fine trip, mean    fine sigma   coarse short, range   coarse sigma     decision time
========  =================  ===========  ====================  ===============  ===============
ss_cold   -0.888 V           13.1 mV      3.21 to 8.50%         1.98%            10.3 to 15.8 ns
ff_hot    -1.091 V           22.9 mV      3.23 to 10.92%        2.76%            1.4 to 1.7 ns
========  =================  ===========  ====================  ===============  ===============

The row holds at both corners, with 1.2% to spare. The whole circuit's
rows were rerun at nominal with attempt 4 (extracted core, rail blocks from
the schematic, runs b3_startup_CORNER, b3_wakeup_CORNER, b3_throws_CORNER,
b3_idle_tt and b3_compression_ff_hot). They are listed below beside the
clean-clone CI run of 983b464 (datasheet).

======================================  ==============  ==============  ==============  ===========
figure                                  tt              ss_cold         ff_hot          limit
======================================  ==============  ==============  ==============  ===========
slow-mode start-up                      11.57 us        13.65 us        11.16 us        at most 25
(983b464)                               11.6 us         13.7 us         11.2 us
slow-mode level                         -0.986 V        -0.881 V        -1.080 V
(983b464)                               -0.99 V         -0.88 V         -1.08 V
ripple                                  8.7 mV          7.7 mV          10.1 mV         at most 50
(983b464)                               8.7 mV          7.9 mV          8.7 mV
fast-mode wake-up                       2.46 us         2.95 us         2.36 us         at most 5
(983b464)                               2.46 us         2.95 us         2.36 us
throw-change overshoot                  0.93%           1.43%           1.64%           at most 5
(983b464)                               1.17%           1.48%           0.76%
throw-change recovery                   1.15 us         1.05 us         1.35 us         at most 2
(983b464)                               0.75 us         0.65 us         1.05 us
throws routed                           4               4               4               4
slow-mode supply current                9.8 uA                                          at most 60
(983b464)                               9.7 uA
VNEG under the 20 dBm tone                                              1.67%           at most 2
(983b464)                                                               1.67%
======================================  ==============  ==============  ==============  ===========

Every row still holds, so attempt 4 is kept. The throw change recovers
0.3 to 0.4 us later than before, because slice 0 alone covers the larger
distance from the coarse trip. For the same reason fast mode hands over to
slice 0 earlier in the throws bench's own start, and its slow-mode window
(2.2 to 2.7 us) catches the last slice-0 steps at ff_hot: the level it
reads is -1.071 V, against -1.081 V before, and that accounts for most of
the larger overshoot figure at ff_hot. The compression rows at ff_hot are
unchanged (largest gate-drain voltage 1.89 V), since the fine trip is.
Attempt 4 leaves the fine trip's offset as it was, about 18 mV (1.7%) at
ff_hot from the kit's coefficients (section 6).

8. Throw changes over mismatch with the 26 um tap
-------------------------------------------------

The throws bench was run over the same 8 fixed-seed samples at ff_hot with
attempt 4 in place (`signoff sim signoff/gemthrow.toml throws --corner
ff_hot --samples 8`, run thr26_ff_hot, extracted core). The results are
listed below.

========  ===============  =============  ===========
sample    overshoot (%)    recovery (us)  gap (ns)
========  ===============  =============  ===========
nominal   1.63             1.35           305.1
1         0.84             1.45           305.0
2         1.02             1.45           305.2
3         0.83             1.45           304.6
4         0.79             0.95           304.9
5         0.95             1.45           304.6
6         0.99             1.45           304.7
7         2.52             2.99           305.4
8         0.97             1.35           305.5
========  ===============  =============  ===========

Every sample routes all four throws. Sample 7 again misses the 2 us
recovery, for the reason of section 5: the bench takes the slow-mode level
at a fixed window while that sample's rail still settles. The bench's
window has not been moved, and the case stays open.

9. Longer slow-mode hold in the throws bench
--------------------------------------------

The throws bench now releases reset at 3.8 us (was 2.8 us), so slow mode
holds the rail alone for 2.3 us after fast mode ends, and the slow-mode
level is taken from 3.2 to 3.7 us. The bench also prints the difference
between the two halves of that window (slow_settling_pct) to show how much
settling is left in it. The 8 samples of section 8 were rerun at ff_hot
(`signoff sim signoff/gemthrow.toml throws --corner ff_hot --samples 8`,
run thr38_ff_hot, extracted core, rail blocks from the schematic). The
results are listed below.

========  ===============  =============  =============  ===========  ==========
sample    slow-mode level  settling in    overshoot (%)  recovery     gap (ns)
                           window (%)                    (us)
========  ===============  =============  =============  ===========  ==========
nominal   -1.0818 V        -0.19          0.64           1.45         305.2
1         -1.0763 V        0.23           1.32           1.45         304.9
2         -1.0853 V        0.08           0.60           1.45         305.2
3         -1.0748 V        0.79           1.09           1.35         304.7
4         -1.0536 V        -0.19          0.76           0.95         304.7
5         -1.0672 V        -0.18          1.00           1.45         304.7
6         -1.0657 V        -0.18          0.90           1.45         304.7
7         -1.1025 V        -0.19          0.72           1.45         305.3
8         -1.0864 V        0.07           0.56           1.45         305.2
========  ===============  =============  =============  ===========  ==========

Every sample routes all four throws with no series overlap, the overshoot
stays under 1.4% against 5%, and the recovery under 1.5 us against 2 us.
Sample 7 reaches -1.104 V at 2.7 us and holds -1.102 V from 3.0 us on, so
its level is now its own settled one, and it recovers in 1.45 us. The
0.79% of sample 3 is its slow-mode ripple, whose pump and leak cycle lasts
about 1 us, not settling. The nominal run at ff_hot recovers in 1.45 us
(1.35 us with the shorter hold), because its level is now read about 3 mV
deeper. The run took 67 CPU minutes for its 9 runs, about 7.4 minutes a
run alone.

The fine trip keeps its offset of about 18 mV (1.7%) at ff_hot from the
kit's coefficients (section 6). No row or printed figure of the whole
circuit misses over these samples, so the wider latch PMOS of attempt 3,
which halves that offset but needs the compression bench's slow-mode window
moved as well, was not taken.
