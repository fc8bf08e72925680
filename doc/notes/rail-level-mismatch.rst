Regulated rail level over mismatch
==================================

The runs in this note were made with the divider at 0.6 VDD, before it was
set to 0.545 VDD (stack-rebalance.rst, section 5), and have not been
repeated since.

1. Failure
----------

The slow-mode level of VNEG moves with the comparators' offsets by more
than the two-threshold scheme allows for. The startup bench was run with 8
fixed-seed mismatch samples (`signoff sim signoff/gemthrow.toml startup
--corner CORNER --samples 8`, schematic). The spread is given in the table
below.

========  ============  =====================  ==========  ===============  ================
corner    nominal       samples                sigma       start-up (us)    ripple (mV)
========  ============  =====================  ==========  ===============  ================
ss_cold   -0.976 V      -0.974 to -1.018 V     15.3 mV     15.05 to 15.96   6.7 to 9.4
ff_hot    -1.193 V      -1.153 to -1.232 V     24 mV       12.15 to 13.56   8.0 to 12.5
========  ============  =====================  ==========  ===============  ================

Start-up and ripple stay well inside their rows in every sample. The level
itself spans 6.6% of its nominal value at ff_hot.

2. Cause
--------

A sigma of 24 mV on VNEG is 15 mV at the divider midpoint. The input pair
(2/0.5 um) gives only part of it, and the small regeneration devices
(1/0.15 um PMOS, 0.5/0.15 um NMOS) add their own offset almost unreduced,
because the pair has little gain before the latch fires. The coarse
comparator has an offset of its own, so the distance between the coarse and
fine thresholds, 4.6 to 4.9% nominally, varies with a sigma of about 2.5%.
One four-slice event is about 3%, so in some parts the coarse decision can
run slices 1 to 3 up to or past the fine threshold, and FAST or BOOST can
then overshoot the slow-mode level.

The throws bench over fixed-seed mismatch shows it. At ss_cold the first
five samples gave overshoots of 0.58 to 0.73% and recoveries of 1.05 us.
At ff_hot the first three samples gave overshoots of 5.22, 1.17 and 1.31%
and recoveries of 2.99, 0.85 and 1.65 us. The first of them settled at
-1.158 V in slow mode, and BOOST took VNEG 5.22% beyond that level, so both
project rows on throw changes fail in that sample. The remaining samples
were not run.

3. Fix
------

Not made yet. The comparators need about four times the offset-setting
area (a 4/1 um input pair and 0.5 um regeneration devices) or a preamplifier
ahead of the latch, which would bring the sigma under 1% of the level. The
startup and throws benches should then be rerun over mismatch at ss_cold and
ff_hot, printing the overshoot of each sample.
