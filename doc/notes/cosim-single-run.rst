Sequencer co-simulation in multi-analysis benches
=================================================

1. Failure
----------

With the sequencer's d_cosim instance inside the gemthrow top, every bench
that runs more than one analysis stopped with "mismatched XSPICE/co-simulator
input counts: 5/0" from the second analysis on. The wakeup bench, which
runs three transients from three starting levels of VNEG, and the sparams
bench, whose throw-change transient is followed by 21 AC runs, both failed
at tt.

2. Cause
--------

The Icarus co-simulation loads once per ngspice process. When a later
analysis sets the XSPICE instances up again, the co-simulator reports no
ports. A reset does not restart the sequencer either.

3. Fix
------

The gemthrow top now holds the analog circuit only and takes the eight
control lines as ports, as the block list of the plan has it. The throws
and compression benches, which need the sequencer to act, place
throw_control beside the top and run one transient (compression stops and
resumes that transient between its tones). The wakeup, startup, idle and
sparams benches drive the control lines from sources through 1 kohm at the
sequencer's levels: its reset state, and for sparams its break-before-make
change with the 300 ns dead time.

4. Runs
-------

wakeup and sparams at tt through the sign-off tool on the schematic, before
and after the change. After it, wakeup gives 2.76 us and sparams 0.82 dB of
loss at tt.
