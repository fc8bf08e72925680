Compression bench windows and body levels
=========================================

1. Bench
--------

benches/compression.sp drives the whole circuit with the pump live in slow
mode and throw 1 routed from the operating point, so no throw change
precedes the tones. The rail is preset to -0.54 VDD and regulates alone
for ten CLK periods, and its mean over the last five gives the slow-mode
level. The operating point leaves every body at its leakage-settled level.
The deck also holds one series arm alone, gate at VDD and both ends at 0 V,
and the small tone must meet the on-arm bodies within 5 mV of that arm's
bodies.

Both tones run in one transient from 1.0025 us, 40 periods for the small
tone and 290 periods (153 ns) for the 20 dBm tone, with a 2 ns edge before
each. The run stops at the end of the first tone to write its table. The
windows fall wherever the tones end, and the post reads the last 20
periods of each table as two windows of 10. The step is held under a
twentieth of a period from the first tone on, and under a fortieth in the
last 20 periods of each tone, by silent pulse sources whose corners are
breakpoints (the pulse count of ngspice ends the fine grids).

The deck prints the drift per 100 ns at the end of the 20 dBm tone (worst
off-arm gate, off-arm body and on-arm body), VNEG over the whole CLK
periods inside the 20 dBm tone against the slow-mode level, the net
current from the core into VNEG against one slice's capacity, the stress
of every core FET, the share of each FET of off series arm 2, and the
lowest and mean level of every deep n-well over the last 10 periods of
the 20 dBm tone (doc/notes/well-swing.rst). The net
current is the sum of the DC currents through the gate resistors of the
off arms over the last 20 periods. The slice capacity is
2 C_fly (VDD - abs(VNEG)) x 10 MHz, with C_fly read from a flying capacitor
of the netlist at that corner, which bounds what an ideal slice delivers.

2. Figures
----------

The table below gives the bench's figures at every corner (compression,
schematic, small tone first).

==========================  =========  =========  =========  =========
figure                      tt         ss_hot     ss_cold    ff_hot
==========================  =========  =========  =========  =========
comp_20dbm_db               -0.0180    -0.0350    -0.0219    -0.0186
on-arm body, on arm alone   0.098 V    0.008 V    0.323 V    0.030 V
on-arm body, end of tone    0.125 V    0.031 V    0.340 V    0.068 V
drift, on-arm body          25.1 mV    21.6 mV    18.5 mV    27.7 mV
drift, off-arm gate         4.5 mV     11.8 mV    11.3 mV    4.4 mV
drift, off-arm body         108 mV     82 mV      97 mV      112 mV
slow-mode VNEG              -1.081 V   -0.973 V   -0.974 V   -1.179 V
VNEG error under RF         0.24%      0.13%      0.21%      1.11%
core current into VNEG      0.80 uA    1.04 uA    1.31 uA    0.84 uA
one slice's capacity        14.4 uA    14.5 uA    14.5 uA    14.1 uA
H2 at 20 dBm                -47.3 dBc  -43.7 dBc  -44.9 dBc  -50.8 dBc
H3 at 20 dBm                -57.1 dBc  -52.3 dBc  -55.7 dBc  -58.6 dBc
CPU of the whole bench      219 s      215 s      219 s      202 s
==========================  =========  =========  =========  =========

Drifts are per 100 ns. The off-arm bodies have not settled at the end of
the tone. They rectify upwards through their junctions and discharge only
through their body diodes, and a 1 us core-only run at tt raised them by
0.4 V while the least threshold margin moved by under 5 mV.

3. Window order
---------------

With reverse = 1 the 20 dBm tone runs first and the small tone follows it.
The table below compares both orders on the extracted core, with the rail
at 0.545 VDD and the deep n-well clamp of doc/notes/well-swing.rst
(compression, extracted core). The on-arm body is the mean of its four
bodies over the last 10 periods of the 20 dBm tone.

===========================  ============  ============  ============  ============
figure                       ss_hot        ss_hot        ss_cold       ss_cold
                             small first   20 dBm first  small first   20 dBm first
===========================  ============  ============  ============  ============
comp_20dbm_db                -0.0204       -0.0236       -0.0080       -0.0126
gain_small_db                -1.4095       -1.4063       -1.1526       -1.1480
gain_large_db                -1.4299       -1.4299       -1.1606       -1.1606
on-arm body, end of 20 dBm   0.071 V       0.074 V       0.372 V       0.375 V
vgd_max_v                    1.714         1.714         1.712         1.712
vth_margin_min_v             0.506         0.506         0.490         0.490
run                          cw_sshot_r0   cw_sshot_r1   cw_sscold_r0  cw_sscold_r1
===========================  ============  ============  ============  ============

The orders agree within 0.0032 dB at ss_hot and 0.0046 dB at ss_cold,
inside the 0.01 dB that the design review asks for. The 20 dBm gain is the
same in both orders. A small tone that follows the 20 dBm tone reads 0.003
to 0.005 dB more gain. The window that gives its gain falls 18 to 23 ns
after the loud tone, when the clamped well has not yet settled back to VDD through RW (time
constant about 35 ns), so its p-well junctions are more reverse biased and
load the path less.

Before the clamp the same comparison on the extracted core gave the
figures below.

===========================  ============  ============  ============  ============
figure                       ss_hot        ss_hot        ss_cold       ss_cold
                             small first   20 dBm first  small first   20 dBm first
===========================  ============  ============  ============  ============
comp_20dbm_db                -0.0385       -0.0319       -0.0220       -0.0188
gain_small_db                -1.4081       -1.4147       -1.1513       -1.1545
gain_large_db                -1.4466       -1.4466       -1.1732       -1.1732
on-arm body, end of 20 dBm   0.005 V       0.008 V       0.316 V       0.320 V
vgd_max_v                    1.716         1.716         1.713         1.713
vth_margin_min_v             0.507         0.507         0.491         0.491
run                          cx_sshot_r0   cx_sshot_r1   cx_sscold_r0  cx_sscold_r1
===========================  ============  ============  ============  ============

There the orders agreed within 0.0066 dB at ss_hot and 0.0032 dB at
ss_cold, and the small tone after the loud one read 0.003 to 0.007 dB less
gain. The schematic runs at a rail near 0.6 VDD, which this section held
before, agreed within 0.0053 and 0.0042 dB.

4. Faults met in the bench
--------------------------

Second transient without a throw
    An early version ran the two tones as two transients, with alterparam
    and reset between them, and the second transient reached its tone with
    every arm off, because the sequencer's co-simulation does not restart
    with reset. Both tones now share one transient, stopped at the end of
    the first tone (stop when, then delete and resume).

Step above the limit
    With a breakpoint grid of 13.2 ps, one step reached 14.0 ps at tt, and
    with a grid of 6.6 ps one reached 13.23 ps at ss_hot. ngspice drops a
    breakpoint that falls just after another one (from CLK or the
    co-simulation), and the step then spans two grid intervals. Each grid
    is now half of its limit.

Timestep too small at the tone edge
    A grid of 6.6 ps starting at the tone put a tick within 1e-17 s of the
    envelope corner 2 ns later, and the run stopped with "timestep too
    small" on vclk. Every grid point now sits one unit (period/240) off a
    multiple of three units, and every envelope corner on one.

Timestep too small on an on-arm body
    See compression-timestep.rst.

5. Runs
-------

The figures of section 2 come from ``signoff sim signoff/gemthrow.toml
compression --corner CORNER`` on the schematic, the reversed order from
the same deck with reverse = 1. CPU is the whole command on one core here.

The figures of section 3 come from the same command on the extracted core,
each with its own ``--out`` folder, which names the run. The reversed runs
used a copy of the work tree in which the deck's own line reads
``.param reverse = 1``. ``--at reverse=1`` does not reach the deck, because
signoff writes its parameter ahead of the deck's ``.param reverse = 0``,
and ngspice keeps the later definition.
