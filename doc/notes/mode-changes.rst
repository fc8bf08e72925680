Rail through mode changes
=========================

The runs in this note were made with the divider at 0.6 VDD, before it was
set to 0.545 VDD (stack-rebalance.rst, section 5), and have not been
repeated since.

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

The figures below are from the schematic. Excursions are given in percent of
the slow-mode level, deeper and shallower than it, and recovery is the time
from the event until VNEG stays within 2% of that level.

============================  ========================  ========================
event                         ss_cold (-0.977 V)        ff_hot (-1.194 V)
============================  ========================  ========================
FAST rises                    +0.28%, -0.39%, 0 us      +0.26%, -0.31%, 0 us
FAST falls                    +0.22%, -0.39%, 0 us      +0.27%, -0.30%, 0 us
EN falls (rail held 1 us)     +0.12%, -0.26%            +0.28%, -0.27%
EN rises                      -0.21%, -1.45%, 0 us      -0.07%, -1.47%, 0 us
reset release, throw 1        +0.14%, -1.73%, 0 us      +0.29%, -2.07%, 0.85 us
throw 1 to 2                  +0.28%, -5.23%, 1.25 us   +0.26%, -6.69%, 1.05 us
throw 2 to 3                  +0.27%, -5.17%, 1.15 us   +0.30%, -6.17%, 0.95 us
throw 3 to 4                  +0.25%, -5.10%, 1.15 us   +0.33%, -6.28%, 1.05 us
============================  ========================  ========================

The first figure in each cell is the deepest point (positive when deeper than
the slow-mode level) and the second the shallowest (negative when shallower).
VNEG never goes deeper than the slow-mode level by more than 0.33%, which is
under one slice-0 event, so neither FAST nor BOOST overshoots it. A throw
change lifts the rail by 5 to 7%, and BOOST brings it back within 2% in at
most 1.25 us. With EN low for 1 us the rail drifts up by under 1.5%. The
runs took 270 s (ss_cold) and 247 s (ff_hot) of CPU.
