Rail through mode changes
=========================

1. Run
------

benches/mode_changes.sp runs the whole circuit with the co-simulated
sequencer. EN rises at 0.1 us in fast mode from VNEG = 0 V, FAST falls at
4 us, and the mean of VNEG over 4.9 to 5.4 us is taken as the slow-mode
level. FAST is then high from 5.5 to 6.5 us, EN is low from 7.5 to 8.5 us,
and four throw changes follow in slow mode, 2.5 us apart: the reset release
with throw 1 requested at 10 us, then throws 2, 3 and 4. Each event is
judged up to the next one. It is run by hand with `signoff sim
signoff/gemthrow.toml mode_changes --corner CORNER` and is not part of CI.

2. Results
----------

The figures below were made on the drawn core (merged-finger extraction)
with the rail at 0.545 VDD and the 240 um clamp of gate_supply, at commit
7b59709. Excursions are given in percent of the slow-mode level, deeper and
shallower than it, and recovery is the time from the event until VNEG stays
within 2% of that level.

============================  ========================  ========================
event                         ss_cold (-0.884 V)        ff_hot (-1.082 V)
============================  ========================  ========================
FAST rises                    +0.23%, -0.58%, 0 us      +0.37%, -0.44%, 0 us
FAST falls                    +0.13%, -0.68%, 0 us      +0.32%, -0.48%, 0 us
EN falls (rail held 1 us)     -0.11%, -0.52%            +0.28%, -0.37%
EN rises                      -0.47%, -2.09%, 1.35 us   -0.30%, -2.04%, 0.95 us
reset release, throw 1        +0.07%, -2.60%, 0.85 us   +0.39%, -2.72%, 0.95 us
throw 1 to 2                  +0.17%, -5.55%, 0.75 us   +0.53%, -7.04%, 1.05 us
throw 2 to 3                  +0.24%, -5.58%, 0.75 us   +0.47%, -7.16%, 1.05 us
throw 3 to 4                  +0.23%, -5.59%, 0.75 us   +0.50%, -7.20%, 1.15 us
============================  ========================  ========================

The first figure in each cell is the deepest point (positive when deeper than
the slow-mode level) and the second the shallowest (negative when shallower).
VNEG never goes deeper than the slow-mode level by more than 0.53%, which is
under one slice-0 event, so neither FAST nor BOOST overshoots it. A throw
change lifts the rail by 5.5 to 7.2%, and BOOST brings it back within 2% in
at most 1.15 us. With EN low for 1 us the rail drifts up by under 0.6%, and
after EN rises it is back within 2% in at most 1.35 us.

With the divider at 0.6 VDD and the schematic core, the same runs had given
at most 0.33% beyond the slow-mode level and recovery within 1.25 us.
