Throw sequencer through the stock flow
======================================

1. Flow
-------

throw_sequencer (DEAD = 3, BOOST = 16) is taken from its SystemVerilog to a
routed GDS by the kit's stock OpenROAD-flow-scripts for sky130hd.
flow/run.sh runs the ORFS targets ``finish`` and ``drc`` with flow/config.mk
into build/flow, and then times the routed database once for each library
corner, each in an OpenROAD session of its own. Synthesis reads the RTL with
the flow's default Yosys frontend and maps it with the platform's typical
view. Placement, clock tree synthesis and routing repair against both
corners, since the configuration sets CORNERS = slow fast.

The corners are given in the table below. The RC of each comes from OpenRCX
with the kit's Calibre-derived rule set.

=======  =============================  ========
corner   Liberty                        RC rules
=======  =============================  ========
slow     sky130_fd_sc_hd__ss_100C_1v60  max
fast     sky130_fd_sc_hd__ff_n40C_1v95  min
=======  =============================  ========

``make flow`` runs the script alone. The sign-off configuration runs it as
the command bench ``flow``, once, with no analog corner.

2. Constraints
--------------

flow/constraint.sdc holds the constraints below, with no exception.

=====================  ==========================================
item                   value
=====================  ==========================================
CLK period             100 ns
clock uncertainty      0.5 ns setup, 0.1 ns hold
input delay            20 ns max, 0 ns min, driven by buf_2
output delay           20 ns max, 0 ns min, 20 fF load
derate                 5% early and late, on cells and on nets
=====================  ==========================================

THROW_EN, SEL and RST_N come from a synchroniser on CLK and are timed as
ordinary inputs. RST_N therefore keeps its recovery and removal checks at
the reset synchroniser, which is pessimistic for an asynchronous reset.

3. Results
----------

One run gives the figures below. The violation count adds the detailed
router's markers, the count of the platform's KLayout DRC deck on the GDS,
the nets that check_antennas flags and any unrouted net. The run script
fails if the router's report and its metrics disagree on the marker count.

=====================  =================
figure                 value
=====================  =================
violations             0
setup_slack_slow_ns    77.125
hold_slack_slow_ns     0.303
setup_slack_fast_ns    78.710
hold_slack_fast_ns     0.101
die                    62.62 x 62.62 um
standard cells         146, 46 of them taps
flip-flops             27
hold buffers           6
=====================  =================

Setup is set by the 20 ns port delays. The tightest hold check is the
removal check from the second stage of the reset synchroniser to
series_on[3] at the fast corner, which the flow's hold repair leaves at its
HOLD_SLACK_MARGIN of 0.1 ns. Before that repair, with both corners loaded
and ideal clocks, the worst hold slack was -0.69 ns.

4. Run time
-----------

One run of flow/run.sh on this machine took 88 s of wall time and 110 s of
CPU time with NUM_CORES = 2, against a budget of about 5 CPU-minutes. Only
global and detailed routing use the second thread. FLOW_CORES = 1 in the
environment runs every step on one thread.

5. Flow traps
-------------

No flow step failed. Two settings avoid known traps. The stock flow repairs
only the corners that it is given, so SLOW_LIB_FILES and FAST_LIB_FILES are
both named under CORNERS, with a hold margin. The platform's KLayout deck
asks for four threads, so the script gives ``make drc`` a run-time copy
with one thread in build/flow.

The port delays count from the clock port, not from the mean clock arrival
at the registers, so the SDC needs no second reading after clock tree
synthesis and the flow keeps its own post-CTS repair.
