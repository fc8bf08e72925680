Model rail level from the clocked trips
=======================================

1. Failure
----------

The model took the regulated VNEG level and the coarse level from a DC
sweep of vneg_sense, where the divider midpoint and the coarse tap cross
VSS. Those crossings sit at 0.529 VDD and 2.8% short of it at every corner,
while the circuit regulates at 0.545 to 0.549 VDD with the coarse trip 4.3
to 6.0% short (doc/notes/rail-level-mismatch.rst). The model's margins,
P0.1dB, wake-up and recovery therefore read a rail about 3% shallower than
the circuit's, and a coarse decision too close to the fine one.

2. Cause
--------

The comparators decide on the taps while their own kickback holds them
above the DC level of the divider (doc/notes/comparator_kickback.rst). A DC
sweep has no clock, so it sees no kickback.

3. Fix
------

The model's sense deck runs vneg_sense alone on its 10 MHz CLK, with VNEG
held at -0.44 VDD for 0.5 us and then ramped to -0.60 VDD and back at
VDD/60 per us, close to the rate of the vneg_sense bench. Each trip is read
at the first decision past it on the way down (PUMP or COARSE falls) and on
the way up (it rises again). Each reading lies up to one ramp step beyond
the trip on its own side, so the model takes their mean, which lies within
half a step (1.5 mV at 1.8 V). At tt the mean moved by 0.3 mV between this
ramp and one three times slower (scratch deck, run exp_dir). The deck fails
if either comparator changes its decision more than once on a ramp. The
divider's current is then taken from a DC sweep at the fine trip. The model
bench now takes 29 to 32 s of CPU time a corner, against 22 s before.

The model bench gave the figures below before (runs base_model_tt,
base_model_ss_hot, base_model_ss_cold and base_model_ff_hot) and after
the change (runs m2_tt, m2_ss_hot, m2_ss_cold and m2_ff_hot). Every figure
is from the model, with sw_core from its extraction and the arms and rail
blocks as schematics.

==========================  ==================  ==================  ==================  ==================
figure                      tt                  ss_hot              ss_cold             ff_hot
==========================  ==================  ==================  ==================  ==================
VNEG level, DC crossing     -0.952 V            -0.857 V            -0.856 V            -1.047 V
VNEG level, clocked trip    -0.984 V            -0.883 V            -0.879 V            -1.081 V
coarse short, DC crossing   2.81%               2.81%               2.82%               2.81%
coarse short, clocked       5.18%               4.74%               4.16%               5.95%
P0.1dB                      24.28, 24.46 dBm    23.25, 23.42 dBm    23.46, 23.60 dBm    25.18, 25.37 dBm
fast wake-up                2.42, 2.58 us       2.38, 2.50 us       2.68, 2.76 us       1.18, 1.30 us
recovery within 2%          0.31, 0.62 us       0.27, 0.50 us       0.30, 0.47 us       0.18, 0.38 us
==========================  ==================  ==================  ==================  ==================

The clocked coarse level is -0.933, -0.841, -0.842 and -1.016 V. The
loss error stays at 0.012 to 0.022 dB, and the spur and the harmonics
move by less than 0.4 dB. Recovery doubles because one slice now carries
the rail over a longer distance from the coarse trip to within 2% of the
level. The circuit recovers in 0.65 to 1.05 us (throws bench).

The startup bench at tt (run startup_tt, schematic) holds the rail in slow
mode between -0.9826 and -0.9912 V, with a mean of -0.9866 V. The model's
level of -0.9840 V lies within that ripple, 1.4 mV below the top of the
sawtooth, where slice 0 fires. The DC crossing was 35 mV shallower.
