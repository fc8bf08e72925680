Model P0.1dB at the slow corners
================================

1. Design
---------

The model takes P0.1dB as the available power at which the first off FET's
gate comes within the 0.4 V threshold of its lower terminal at the trough
of the tone. Each FET's gate swing per volt at the top of its stack comes
from the model's stack deck, and the voltage at each stack top from the
switch model on the drawn core. The stack deck runs the drawn core, the
sw_core of the extraction that signoff supplies, at 1.9 GHz (section 5).
The stretch row p01db_model asks for at least 24 dBm.

2. Failure
----------

The stack deck first read a standalone schematic off series arm and a
standalone schematic off shunt arm. With the rail at the comparators'
clocked trip (model-rail-level.rst) the model bench gave 24.46 dBm at tt,
23.42 dBm at ss_hot, 23.60 dBm at ss_cold and 25.37 dBm at ff_hot (runs
m2_tt, m2_ss_hot, m2_ss_cold and m2_ff_hot). The onset of each FET 1 at
ss_hot is listed below (run m2_ss_hot). Every other FET reaches threshold
at 29.06 dBm or above.

=====================  ===============  ===============  ==========
FET                    gate to drain    gate to source   onset
=====================  ===============  ===============  ==========
series FET 1           0.257 V/V        0.200 V/V        23.42 dBm
shunt FET 1            0.254 V/V        0.303 V/V        23.80 dBm
=====================  ===============  ===============  ==========

Both stacks therefore have to gain about 0.6 dB for the row. In the
schematic series arm the gate of FET 1 lags its drain, and in the schematic
shunt arm it follows the drain too far.

3. Attempts
-----------

Every attempt was made on a scratch copy of the worktree. The arm netlists
in build/xschem were edited, and the same capacitors were set in
build/extracted/sw_core.spice, so that signoff accepts the extraction and
the core deck holds the new plates (their wiring parasitics are not
included). Each attempt was run through the model bench at ss_hot (runs
p01/NAME). The table below gives the model's P0.1dB, the onsets of the two
FETs 1 in the model, all three with the schematic arms, the onset read on
the drawn core (section 4), and the change in the model's loss, return loss
and isolation against run m2_ss_hot. The loss of the transistors in the
same runs moved by the same amount as the model's.

===  ============================  ======  ======  ======  ======  ======  ======  =====
#    change (run)                  model   series  shunt   drawn   loss    RL      iso
===  ============================  ======  ======  ======  ======  ======  ======  =====
1    series MIM 4.5 um (s45)       23.67   23.67   23.81   24.15   +0.001  -0.016  -0.03
2    series MIM 5.0 um (s50)       23.81   23.95   23.81   24.16   +0.003  -0.032  -0.07
3    series MIM 5.5 um (s55)       23.81   24.25   23.81   24.16   +0.005  -0.050  -0.10
4    series MIM 6.0 um (s60)       23.81   24.56   23.81   24.16   +0.006  -0.067  -0.14
5    FET 2 MIM 3 um (f2_30)        23.38   23.37   23.81   24.03   +0.001  -0.013  -0.04
6    FET 2 MIM 4 um (f2_40)        23.35   23.35   23.81   24.01   +0.002  -0.021  -0.06
7    rail 3% deeper (r03)          23.58   23.58   23.98   24.22   -0.001  +0.013  +0.04
8    rail 6% deeper (r06)          23.73   23.73   24.15   24.38   -0.002  +0.025  +0.08
9    shunt MIM 3.0 um (h30)        23.41   23.41   24.25   23.45   -0.001  +0.004  0.00
10   shunt MIM 3.25 um (h325)      23.41   23.41   24.02   23.79   0.000   +0.002  0.00
11   series 5.0, shunt 3.0 um      23.95   23.95   24.25   23.45   +0.002  -0.028  -0.07
12   series 5.5, shunt 3.0 um      24.25   24.25   24.25   23.45   +0.004  -0.045  -0.10
13   series 5.5, shunt 4.0 um      23.41   24.25   23.41   24.76   +0.005  -0.054  -0.10
===  ============================  ======  ======  ======  ======  ======  ======  =====

Powers are in dBm and the other changes in dB. The series MIM of FET 1 is
now 4 x 4 um and the shunt one 3.5 x 3.5 um. A MIM from g2 to n1 lowers
FET 2's share but raises FET 1's, so it loses power. The deeper rails were
made by lengthening the divider strip below the coarse tap, which gave
-0.910 and -0.936 V at ss_hot (0.562 and 0.578 VDD). At ff_hot they raise
the largest off-FET voltage at 20 dBm in the model from 1.879 to 1.911 and
1.943 V (runs p01/r03 and p01/r06). The compression bench puts the base at
1.890 V (run comp_base_ff_hot), so attempt 8 would take it to about the
1.95 V of the stress rows. They also lengthen the fast wake-up at ss_hot
from 2.50 to 2.62 and 2.75 us and the recovery from 0.50 to 0.53 and 0.57
us. By the model's scaling a rail would have to be about 10% deeper (the
earlier 0.6 VDD) to reach 24 dBm alone, which stack-rebalance.rst set
aside for the stress at ff_hot.

Attempt 12 is the only one at which the model with the schematic arms
reaches 24 dBm, with 24.93 dBm at tt, 24.25 dBm at ss_hot, 24.14 dBm at
ss_cold and 25.84 dBm at ff_hot (runs p01/c55_30 and p01/c55_30b).

4. Check on the drawn core
--------------------------

The compression bench was run on the scratch copy of attempt 12 at ss_hot
(run p01/c55_30/comp_ss_hot, extracted core). The least margin of series
FET 1 at 20 dBm rose from 0.514 to 0.571 V, but that of shunt FET 1 fell
from 0.507 to 0.446 V (base run comp_base_ss_hot), so attempt 12 lowers
the switch's least margin.

The cause was that the stack deck read standalone schematic arms. The same
criterion applied to the drawn core, an AC run of the model's core deck at
1.9 GHz that reads each FET's own terminals in the extraction (runs
drawn/base_CORNER), gives the gate swings below, per volt of source EMF.
There shunt FET 1 is limited by its gate to drain swing, the opposite of
the schematic arm, so its MIM must grow and not shrink. Series FET 1 also
takes 40.5% of its stack on the drawn core against 45.7% in the schematic
arm (compression and model benches, ss_hot).

========  ==============================  ==============================  =========
corner    series FET 1, g-d and g-s       shunt FET 1, g-d and g-s        onset
========  ==============================  ==============================  =========
tt        0.122, 0.083 V/V, 25.09 dBm     0.132, 0.098 V/V, 24.42 dBm     24.42 dBm
ss_hot    0.127, 0.088 V/V, 24.05 dBm     0.126, 0.102 V/V, 24.15 dBm     24.05 dBm
ss_cold   0.124, 0.085 V/V, 24.24 dBm     0.130, 0.102 V/V, 23.86 dBm     23.86 dBm
ff_hot    0.118, 0.081 V/V, 25.97 dBm     0.132, 0.092 V/V, 24.98 dBm     24.98 dBm
========  ==============================  ==============================  =========

The drawn column of section 3 comes from the same AC run on each attempt's
scratch core.

Attempt 13 follows the drawn core, with the series MIM at 5.5 um and the
shunt MIM at 4.0 um (runs p01/s55h40 and drawn/v_s55h40_CORNER). The
model with the schematic arms read 24.53 dBm at tt, 23.41 dBm at ss_hot,
23.45 dBm at ss_cold and 25.87 dBm at ff_hot, limited by shunt FET 1 of
the schematic arm. The drawn core reads 25.11, 24.76, 24.59 and 25.63 dBm.
The compression bench's least margin at 20 dBm is 0.567 V at ss_hot (was
0.507 V), 0.552 V at ss_cold (was 0.491 V, run comp_base_ss_cold) and
0.729 V at ff_hot (was 0.673 V). At ff_hot the largest Vgd falls from
1.890 to 1.874 V and the largest Vgs stays at 1.826 V. In the model at
ss_hot the loss rises by 0.005 dB, the return loss falls by 0.054 dB and
the isolation by 0.10 dB.

5. Fix
------

The stack deck now runs the sw_core of the corner's netlist, which for the
model bench is the extraction of the drawn core, in the state of the core
deck: throw 1 on, 50 ohm ports and bodies floating at their
leakage-settled level. ANT is driven at 1.9 GHz through its 50 ohm. The
deck reads nets n1 to n3 and g1 to g4 of the off series arm of throw 2,
from ANT to RF2, and nets n1 to n5 and g1 to g6 of the off shunt arm of
throw 1, from RF1 to VSS. These are the nets that the compression bench
reads. The switch model still sets the voltage at each stack top, so the
deck gives only the swing inside each arm per volt at its top. The bench
no longer needs the standalone arms and still takes about 29 s of CPU time
a corner.

The model bench's figures after the change (runs m3_tt, m3_ss_hot,
m3_ss_cold and m3_ff_hot, model on the extracted core) are listed below
beside the compression bench at 20 dBm on the extracted core (CI run of
983b464 at tt, runs comp_base_ss_hot, comp_base_ss_cold and
comp_base_ff_hot) and the model with the schematic arms (runs m2_CORNER).

================================  =============  =============  =============  =============
figure                            tt             ss_hot         ss_cold        ff_hot
================================  =============  =============  =============  =============
P0.1dB, model                     24.42 dBm      24.04 dBm      23.87 dBm      25.04 dBm
onset of series FET 1, model      25.08 dBm      24.04 dBm      24.22 dBm      25.93 dBm
onset of shunt FET 1, model       24.42 dBm      24.15 dBm      23.87 dBm      25.04 dBm
P0.1dB, schematic arms            24.46 dBm      23.42 dBm      23.60 dBm      25.37 dBm
shares of FETs 1 to 4, model      39.1, 23.9,    40.6, 23.6,    40.2, 23.7,    37.5, 24.2,
                                  17.7, 19.2%    17.0, 18.8%    17.2, 19.0%    18.6, 19.7%
shares, compression               39.1, 23.9,    40.5, 23.6,    40.1, 23.7,    37.5, 24.2,
                                  17.8, 19.3%    17.0, 18.9%    17.2, 19.0%    18.6, 19.8%
FET 1 share, schematic arms       44.1%          45.7%          45.2%          41.9%
least margin at 20 dBm, model     0.552 V        0.477 V        0.459 V        0.652 V
least margin, compression         0.57 V         0.507 V        0.491 V        0.673 V
least margin, schematic arms      0.556 V        0.417 V        0.434 V        0.683 V
================================  =============  =============  =============  =============

The shares now agree with the compression bench within 0.1 point at every
corner, where the schematic arms put 4.4 to 5.2 points more on FET 1. The
model's least margin lies 0.02 to 0.03 V below the compression bench's,
which makes the model the more cautious of the two. The difference has not
been traced. Shunt FET 1 limits the model at tt, ss_cold and ff_hot, and
series FET 1 at ss_hot, 0.11 dB ahead of shunt FET 1. In the compression
runs at ss_hot, ss_cold and ff_hot shunt FET 1 has the least margin, at
ss_hot by 0.007 V. Every other figure of the bench (loss, isolation, return
loss, harmonics, spur, rail level, wake-up and recovery) is unchanged from
runs m2_CORNER.

6. Result
---------

The model meets the stretch row at tt (24.42 dBm), ss_hot (24.04 dBm) and
ff_hot (25.04 dBm), and misses it at ss_cold with 23.87 dBm, where shunt
FET 1 is limited by its gate to drain swing. The best figure is 25.04 dBm
at ff_hot.

With the new stack deck attempt 13 reads 25.12 dBm at tt, 24.75 dBm at
ss_hot, 24.60 dBm at ss_cold and 25.69 dBm at ff_hot in the model (runs
p01/s55h40_m3/run_CORNER), with a least margin at 20 dBm of 0.616, 0.541,
0.526 and 0.711 V. It would meet the row at every corner and raises the
compression bench's least margin (section 4). It is not taken, because it
lowers the model's return loss by 0.047 to 0.056 dB and raises its loss by
0.003 to 0.005 dB at the four corners. Both are binding rows
(return_loss_ant and insertion_loss_2g0) that the drawn core already
misses, while p01db_model is a stretch row. The change would set the
drain-gate MIM of series FET 1 to 5.5 x 5.5 um (xschem/sw_series_arm.sch,
XCM1) and that of shunt FET 1 to 4 x 4 um (xschem/sw_shunt_arm.sch, XCM1),
with the mim entries of arm(series) and arm(shunt) in layout/sw_core.tcl to
match, and the core would be redrawn, checked and extracted again.
