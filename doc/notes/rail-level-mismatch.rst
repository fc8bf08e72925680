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

The comparator now has an 8/1 um input pair, 2/0.5 um latch PMOS, 1/0.5 um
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

The same 8 samples after the change are listed below (runs after_vs_tt,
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
and ff_hot, and stays open. Part of the remaining offset does not follow
the input pair's area, and it has not been traced. A further step would
take both decisions from one comparator on alternate cycles, so that its
offset cancels in the distance between them, or place a preamplifier ahead
of the latch.

The slowest decision at ss_cold, 38.6 ns, is within the 50 ns after which
cp_clock samples it.

4. Whole circuit
----------------

The startup bench was run with the new comparator and 8 fixed-seed samples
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

On the whole circuit the level now has a sigma of 0.77% of its value at
both corners, and start-up and ripple stay well inside their rows. The
spread is half or less of that of the fine trip on the vneg_sense bench, and
the reason for the difference has not been traced. The idle bench gives
8.91 uA of slow-mode supply current at tt (run after_idle_tt, was 5.7 uA).
The throws bench has not been rerun over mismatch, so the throw-change
overshoot and recovery of each sample are not known for the new
comparator.
