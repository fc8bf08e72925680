Compression bench windows and body levels
=========================================

1. Bench
--------

benches/compression.sp drives the whole circuit with the pump live in slow
mode. The rail is preset to its settled level (-0.595 VDD) and the series
bodies to 0.47 V above it. Reset is released at 200 ns with throw 1
requested, the sequencer connects throw 1 about 780 ns later, and its gates
are within 1 uV of the level shifter's output when the first tone starts at
1.5025 us. Both tones run in one transient. The first lasts 40 periods after
a 2 ns edge, and the run is stopped at its end to write its table. The tone
then steps to the second level over 2 ns and runs 40 more periods. The post
reads the last 20 periods of each table as two windows of 10. Both tones
sit between two CLK edges (1.5 us and 1.55 us).

The step is held under 1/40 of the period (13.2 ps) while a tone is on by a
silent PWL source with a breakpoint every third of that, so the settling
part keeps its own step. The stress figures come from the last 10 periods
of the 20 dBm tone.

2. Body levels at tt
--------------------

The on-arm bodies of series arm 1 float once the arm is on. The table
below gives their levels from the exploratory runs and the bench at tt.

================================================  ============
case                                              level (V)
================================================  ============
off state before the throw change (preset -0.60)  -0.60 to -0.64
on, no RF, 300 ns after the throw change          -0.11 to -0.18
20 dBm, first 10 periods                          -0.16
20 dBm, after 800 ns (exploratory)                -0.03
================================================  ============

The turn-on step carries the off level across with an offset of about
+0.48 V, which depends on the body's level before the change and on the
exact gate edge. Two runs that differed only in their length reached the
tone at -0.11 V and -0.16 V.

A 20 dBm tone at tt does not rectify the on-arm bodies downwards. It raises
them slowly, by about 0.15 V in 800 ns, and they had not settled at the end
of the exploratory run. The gain moved by +0.005 dB over the same time. A
raised preset cannot be carried to the tone, because the arm is off until
the sequencer connects it and the body diode then discharges any preset
above the gate plus about 0.47 V within tens of nanoseconds. The large tone
therefore meets the bodies at their no-RF level, and their drift between
the two windows is printed as body_drift_mv.

3. Window order
---------------

The bench runs the small tone first. With reverse = 1 the 20 dBm tone runs
first and the small tone follows it. The table below compares both orders
at tt.

=========================  ==============  ===============
figure at tt               small first     20 dBm first
=========================  ==============  ===============
comp_20dbm_db              -0.0230         -0.0200
gain_small_db              -0.8189         -0.8308
gain_large_db              -0.8419         -0.8508
gain_drift_large_db        -0.0015         -0.0013
body_small_v               -0.176          -0.153
body_large_v               -0.164          -0.156
body_drift_mv              3.80            3.33
vgd_max_v                  2.171           2.246
vth_margin_min_v           0.412           0.361
=========================  ==============  ===============

The two orders agree within 0.003 dB on comp_20dbm_db, inside the 0.01 dB
that the design review asks for. Each gain alone moves by about 0.01 dB
between the orders, and the small tone that follows the 20 dBm tone meets
bodies already raised by 23 mV. The stress figures are worse when the
20 dBm tone comes first (Vgd 2.246 V against 2.171 V), because its last
window is then 25 ns nearer to its edge and the off stacks have not yet
settled. The ss_hot and ss_cold runs in reversed order were not made.

4. Faults met in the bench
--------------------------

Second transient without a throw
    The first version ran the two tones as two transients, with alterparam
    and reset between them. The second transient reached its tone with
    every arm off (gs1 and gh1 both at -1.079 V). The throw sequencer's
    co-simulation does not restart with reset, so it never connected
    throw 1 again. The fix is one transient, stopped at the end of the
    first tone (stop when, then delete and resume).

Step above the limit
    With a breakpoint grid of 13.2 ps, one step reached 14.0 ps at tt, and
    with a grid of 6.6 ps one reached 13.23 ps at ss_hot. ngspice drops a
    breakpoint that falls just after another one (from CLK or the
    co-simulation), and the step then spans two grid intervals. The grid is
    now a third of the limit.

Timestep too small at the tone edge
    A grid of 6.6 ps starting at the tone put a tick within 1e-17 s of the
    envelope corner 2 ns later, and the run stopped with "timestep too
    small" on vclk. The grid is now offset by half an interval from the
    envelope corners.

5. Runs
-------

The table below lists the runs behind the figures above. The bench runs
were made with signoff sim and --samples 0. The reversed run is the deck
that signoff wrote at tt with reverse = 1, run by ngspice in a scratch
folder and read by python3 -m gemthrow.spectrum.

=======================================  ==========  ===============
run                                      corner      transient CPU
=======================================  ==========  ===============
bench, small tone first                  tt          163 s
bench, small tone first                  ss_hot      152 s
bench, 20 dBm tone first                 tt          113 s
exploratory, 300 periods at 20 dBm       tt          53 s
exploratory, 1520 periods at 20 dBm      tt          176 s
=======================================  ==========  ===============
