On-gate supply from a clocked doubler
=====================================

1. Design
---------

VGON is fed by a clocked doubler from CLK and regulated by the bandgap
cell of the earlier clamp (gate-supply-cold.rst). A static preamplifier on
the cell's sense nodes drives a StrongARM comparator through two source
followers. On each falling CLK edge the comparator decides, and while
VGON is below the preamplifier's balance the next rising edge toggles the
small doubler once. The cell's error amplifier now drives only the shunt
clamp. Its level lies above the doubler's, so its output rests just above
the foot diode of its mirror and the shunt leaks a small part of the tail.
The parts are listed below.

==============  ====================================================  ======================================
part            device                                                role
==============  ====================================================  ======================================
feed            nfet_01v8_lvt 4/0.5 um, diode from VDD                starts VGON, off once VGON is above
                                                                      VDD less a threshold
cell            as before, R_A and R_B 2138 um                        reference and divider, 1.1 uA
preamplifier    pfet_01v8_lvt pair 32/8 um, tail res_high_po          comparator offset divided by its gain,
                1670 um from VGON, loads 2150 um (OUTB 1% longer)     draws 0.22 to 0.67 uA
followers       pfet_01v8_lvt 4/4 um, res_high_po 6000 um from VDD,   take the comparator's kickback at a
                5 x 5 um to VSS                                       low impedance, sized for 0.1 uA each
comparator      StrongARM, pfet_01v8_lvt pair 1/1 um                  one decision each CLK cycle
error amp.      pair as before, lvt mirror 32/4 and 36.5/4 um on a    clamp only, level above the doubler's
                foot nfet_01v8_lvt 90/0.25 um, tail 2400 um from VDD
feedforward     cap_mim_m3_1 22 x 22 um from VGON to GATE             clamp loop zero
shunt           nfet_01v8_lvt 2.5/0.5 um                              sinks the loop bench's 10 to 11 uA
small doubler   2 x cap_mim_m3_1 8.2 x 8.2 um, 5 V switches 0.5/0.5   one event a decision
boost doubler   2 x cap_mim_m3_1 16 x 16 um, 5 V switches 2/0.5 um    with BOOST, RUN or START
start detector  diode nfet_01v8 0.42/1 um into an inverter, sink of   START high below about 1.3 V (design
                two 0.42/8 um in series gated by START, 6 x 6 um,     value): forces pump and boost, holds
                diode nfet_01v8_lvt 0.42/1 um to VDD                  GATE low
run detector    res_high_po 9000 um from PUMP into 16 x 16 um,        RUN after a long run of pump
                reset at each skip                                    decisions
reservoir       16 x cap_mim_m3_1 71 x 71 um, about 160 pF            VGON to VSS
==============  ====================================================  ======================================

The doubler, its well selectors, the charging gates from an unloaded pair
and the phase logic are those of the first cut. The toggle flip-flops now
have long keepers (see section 4).

At start-up the cell's two sense nodes are equal dividers below about
1.0 V, and the error amplifier may read VGON as high and turn the shunt
on. START therefore forces pumping and boost and holds GATE at VSS until
VGON exceeds about two thresholds. Its diode's sink is on only while START
is high, so START has hysteresis and no static current once released.

2. Results
----------

All figures are from the schematic of gate_supply (the block is not drawn),
run with ``signoff sim signoff/gemthrow.toml BENCH --corner CORNER
--samples 0 -j 1``. The runs are named after their --out folder. The level
bench starts each supply from an operating point with VGON held at
1.80 V and averages over the last 3.5 us of 5 us (runs sim-gs-L-CORNER).

==================================  ==========  ==========  ==========  ==========  ================
figure                              tt          ss_hot      ss_cold     ff_hot      budget
==================================  ==========  ==========  ==========  ==========  ================
VGON at 1.62 V                      1.806 V     1.791 V     1.807 V     1.786 V     1.78 to 1.83 V
VGON at 1.80 V                      1.819 V     1.806 V     1.779 V     1.800 V     1.78 to 1.83 V
VGON at 1.98 V                      1.810 V     1.817 V     1.800 V     1.806 V     1.78 to 1.83 V
supply current at 1.80 V            6.13 uA     5.66 uA     1.47 uA     7.22 uA     5 uA at tt
shunt current at 1.80 V             0.13 uA     0.07 uA     0.12 uA     0.09 uA
==================================  ==========  ==========  ==========  ==========  ================

The level window holds only a few periods of the doubler's limit cycle,
so the supply current is not a settled average. Over the three supplies
it reads 1.47 to 8.36 uA (same runs).
At ss_cold and 1.80 V the window fell in a falling part of the cycle
(1.47 uA, below the cell's own need), which also gives the 1.779 V.

The events, start-up and loop benches give the figures below (runs
sim-gs-LEV-CORNER, sim-gs-LSU-CORNER and sim-gs-MLP-CORNER). Ripple is
taken over the last 3 us of 6 us at each supply.

====================================  ==========  ==========  ==========  ==========  ================
figure                                tt          ss_hot      ss_cold     ff_hot      budget
====================================  ==========  ==========  ==========  ==========  ================
ripple at 1.62 V                      16.9 mV     13.1 mV     3.7 mV      10.8 mV     7 mV
ripple at 1.80 V                      6.6 mV      10.0 mV     11.3 mV     2.7 mV      7 mV
ripple at 1.98 V                      8.0 mV      7.4 mV      3.6 mV      7.3 mV      7 mV
peak, supply steps 1.62 to 1.98 V     1.815 V     1.816 V     1.820 V     1.824 V     1.84 V
lowest VGON after the 12 pC draw      1.744 V     1.727 V     1.746 V     1.744 V
highest VGON after the draw           1.829 V     1.798 V     1.815 V     1.822 V     1.84 V
back within 2% after the draw         0.75 us     0.96 us     0.76 us     0.56 us     2 us
start-up to within 1%                 11.6 us     21.6 us     16.2 us     19.6 us     5 us
loop phase margin, least              75.4 deg    74.7 deg    81.3 deg    70.6 deg    45 deg
loop unity gain, least                0.127 MHz   0.104 MHz   0.132 MHz   0.130 MHz   0.1 MHz
====================================  ==========  ==========  ==========  ==========  ================

The loop bench feeds VGON from 12 uA, about the boost doubler's whole
current, and the shunt takes 9.9 to 10.8 uA with VGON at 1.84 to 1.91 V.
The clamp's level is therefore well above 1.84 V at that current, and the
supply steps and the draw stay under 1.84 V because the doubler stops, not
because the clamp acts.

The gate_supply bench over fixed-seed samples (runs sim-gs-Lmm-tt and
sim-gs-Lmm-ff_hot, ``--samples 8 -j 2``) gives the levels below.

=======  =======================  =======================
sample   tt: 1.62, 1.80, 1.98 V   ff_hot: 1.62, 1.80, 1.98 V
=======  =======================  =======================
1        1.785, 1.783, 1.775 V    1.777, 1.771, 1.795 V
2        1.815, 1.818, 1.812 V    1.804, 1.801, 1.815 V
3        1.819, 1.843, 1.828 V    1.808, 1.822, 1.830 V
4        1.805, 1.791, 1.788 V    1.776, 1.773, 1.770 V
5        1.781, 1.788, 1.789 V    1.774, 1.787, 1.792 V
6        1.784, 1.788, 1.773 V    1.779, 1.781, 1.770 V
7        1.810, 1.810, 1.809 V    1.800, 1.809, 1.800 V
8        1.799, 1.820, 1.833 V    1.803, 1.824, 1.840 V
=======  =======================  =======================

The spread is 1.773 to 1.843 V at tt and 1.770 to 1.840 V at ff_hot, with
a sigma of about 20 mV (signoff's summary of the same runs). The 1.84 V
row at 1.98 V is met at both (1.833 and 1.8396 V), but four samples at tt
and five at ff_hot leave 1.78 to 1.83 V. The sigma is about twice the
10.6 mV of one 32/8 um pair, so the preamplifier pair, the followers and
the comparator each add to the cell's own spread.

3. CPU time
-----------

The CPU time of each bench alone is listed below (user time of one
``signoff sim`` run with one ngspice thread, on the shared machine).

=====================  ================================  ===========
bench                  runs                              CPU time
=====================  ================================  ===========
gate_supply            sim-gs-L-CORNER                   15 to 18 s
gate_supply_events     sim-gs-LEV-CORNER                 46 to 63 s
gate_supply_startup    sim-gs-LSU-CORNER                 31 to 36 s
gate_supply_loop       sim-gs-MLP-CORNER                 3.6 to 7.0 s
gate_supply_restart    sim-rst-after-CORNER              42 to 53 s
=====================  ================================  ===========

4. Attempts
-----------

Attempt 1 is the first cut (commits 7c88439 and 899b131): the error
amplifier as the comparator's preamplifier, a 0.42/2 um shunt and an
80 pF reservoir. Its figures are those of the task (VGON 1.798 to 1.813 V
at the corners, 1.648 to 1.926 V over mismatch at tt, ripple 15.2 and
28.6 mV, 5.83 uA, start-up 12.6 and 23.2 us, 1.850 V after the draw, unity
gain 0.006 to 0.011 MHz, no start-up at ss_cold).

Attempt 2 added the preamplifier, returned the error amplifier to the
clamp, and fixed the toggle flip-flop, with the 80 pF reservoir and the
comparator directly on the preamplifier's loads. It held the levels
(1.780 to 1.816 V over the corners and supplies, runs sim-gs-a9-CORNER,
2 us windows) and 4.78 uA at tt and 1.80 V, but gave 15.7 mV of ripple at
tt and 11.4 mV at ff_hot, a peak of 1.853 V after the supply steps at
ff_hot, 1.860 and 1.862 V after the draw and a recovery of 2.49 and
2.09 us (runs sim-gs-e4-tt and sim-gs-e4-ff_hot). The doubler ran a limit
cycle of five to six pumps and as many skips (scratch run sim-gs-x23-tt),
from the delay of the comparator path and a hysteresis left by the
comparator's kickback on the megohm loads.

Attempt 3, the design above, added the followers and doubled the
reservoir. At 1.80 V the followers brought the tt ripple from 13.3 mV
(scratch run sim-gs-x22-tt) to 10.3 mV (sim-gs-x24-tt), and the 160 pF
reservoir to 3.5 mV at tt and 8.0 mV at ff_hot and 1.98 V (sim-gs-x25-tt,
sim-gs-x25-ff_hot).
It meets the corner levels (but for the window at ss_cold and 1.80 V), the
steps, the draw and the clamp loop, and misses the ripple, the supply
current, the start-up and the levels over mismatch.

The scratch runs of attempts 2 and 3 that failed are listed below (a
transient of the block alone from 1.80 V, or a DC sweep of the sense block,
build/sim-gs-NAME).

=======  =============================================  =============================================  =============================================
run      failure                                        cause                                          fix
=======  =============================================  =============================================  =============================================
a1       shunt took 25 uA, VGON 1.14 to 1.35 V          mirror on the foot diode left the error        low-threshold mirror and foot (a3)
                                                        amplifier's pair 20 mV of drain headroom (x1)
a2       shunt leaked 0.8 to 1.2 uA                     GATE rests about 0.1 V above the foot (triode  shunt W/L a small part of the foot's (a3,
                                                        of the output device in weak inversion), and   0.10 to 0.23 uA)
                                                        the leak is exponential
x4       level 1.765 V at tt                            kickback residue on the 1.4 Mohm preamplifier  larger loads, smaller comparator pair (x6,
                                                        loads                                          1.804 V)
a7       level 1.746 to 1.767 V at ff_hot               preamplifier tail from VDD: at 1.98 V its      tail from VGON, shorter loads (DC sweep y2:
                                                        outputs reached the tail and the pair went     balance 1.807 to 1.814 V at all corners)
                                                        into triode
x10f     comparator never pumped, VGON fell to 1.71 V   13 mV of kickback offset on the preamplifier   0.5/0.5 um pair and 0.2 pF on the outputs
                                                        outputs                                        (x12f, 1.798 V)
x20      VGON fell at 1.98 V with PUMP always high      toggle flip-flop missed edges: through the     long keepers (x21, 1.813 V)
                                                        clock skew the slave's old state wrote back
                                                        into the master past the minimum keepers
lp1      VGON 2.05 to 3.42 V with a 10 uA feed          0.42/2 um shunt too weak                       2.5/0.5 um shunt on a 90/0.25 um foot (lp4,
                                                                                                       73.6 to 79.3 deg, 0.111 MHz)
su1      VGON stuck at 0.91 V at ss_cold                amplifier reads high below the cell's defined  START holds GATE low
                                                        region, and the shunt sank the doubler
x28c     START low at 5 us, VGON 0.76 V, sdx 0.92 V     VDD's ramp coupled sdx above VGON              sink gated by START, 72 fF on sdx (x29c)
HSU      VGON held at 1.70 V at tt, GATE at VSS         0.42/4 um sink stronger than the diode can     two 0.42/8 um in series (K2: 11.6 us at tt,
                                                        feed at the threshold                          16.2 us at ss_cold)
J        model not found                                0.42/40 um sink, outside the kit's bins        as for HSU
K0, K1   operating point failed at ss_cold              0.42/20 um sink, two in series or alone        as for HSU
=======  =============================================  =============================================  =============================================

A fourth change was tried on the merged design and not kept. A small
doubler of 10 x 10 um plates (0.2 pF a side instead of 0.13 pF) brought the
ripple at tt from 16.9 to 9.9 mV (9.9, 7.7 and 8.7 mV at 1.62, 1.80 and
1.98 V) and at ff_hot to 9.8 mV, with start-up at tt 10.8 us, but raised
it at ss_cold to 20.2 mV (events bench, runs sim-lead-ev10-CORNER, and
sim-lead-gate_supply_startup-10-tt). The same with a run timer of twice the
capacitance gave 9.4 and 13.6 mV at tt and ff_hot (sim-lead-ev10t23-CORNER).
The ripple of the limit cycle therefore moves by several mV from one sizing
to the next, and no sizing tried holds 7 mV at every corner.

The level bench first read the level over the last 3.5 us of 5 us, which
holds about three periods of the limit cycle, and at ss_cold and 1.80 V it
read 1.779 V where it caught the falling part of one. It now runs 10 us
and reads the last 8 us.

The ripple bench read the peak to peak over the last 3 us of 6 us, shorter
than the run timer's period, so it could not show whether the timer stays
off in regulation (finding GD-6). It now reads 30 us from 3 us at each
supply and counts the timer's rising edges. The table below gives the
result (gate_supply_events, schematic, runs sim-lead-ev30-CORNER).

=========  ==========  ==========  ==========  ===========  ===================
corner     1.62 V      1.80 V      1.98 V      timer edges  VGON at 1.62 V
=========  ==========  ==========  ==========  ===========  ===================
tt         20.0 mV     25.2 mV     11.7 mV     0            1.789 to 1.809 V
ss_hot     54.7 mV     12.5 mV     8.7 mV      1            1.779 to 1.834 V
ss_cold    8.1 mV      27.5 mV     17.6 mV     0            1.804 to 1.812 V
ff_hot     48.1 mV     25.9 mV     8.2 mV      6            1.772 to 1.821 V
=========  ==========  ==========  ==========  ===========  ===================

At 1.62 V and the hot corners the small doubler cannot carry the load
alone, so VGON sags until the run timer fires and the boost doubler lifts
it by 40 to 50 mV. Where the timer stays off VGON still wanders by 20 to
28 mV over tens of microseconds, down to 1.764 V at ss_cold and 1.80 V,
which the 3 us windows could not hold. The fixes are those of GD-1 and
GD-2 in the design review (a coarse threshold in place of the run timer, a
small doubler split for low supplies, a chopped preamplifier), and the
row stays listed with these figures.

5. Restart after a supply dropout
---------------------------------

The start detector's node sdx sits on a 6 x 6 um MIM capacitor so that
VDD's ramp cannot couple it above VGON. In regulation sdx rises to 1.25 V
at ss_cold and 1.38 V at tt. When VDD drops out the detector's diode from
VGON, its sink and the inverter's gates all leave sdx floating, so it kept
1.10 V at ss_cold after 20 us at 0 V with VGON emptied. On re-power the
inverter read that as high and START never asserted, so neither the
forced pumping nor the boost doubler ran.

The fix is a diode-connected nfet_01v8_lvt of 0.42/1 um from sdx to VDD.
It conducts only while VDD is below sdx by about its threshold, and
drains sdx during the dropout. It is reverse biased in regulation and as
VDD ramps, so the cold start is untouched.

The gate_supply_restart bench starts from an operating point with VGON
held at 1.80 V. VDD falls to 0 V in 1 us at 2 us, stays there for 20 us
and returns in 1 us from 23 us. A 10 kohm bleed, switched across VGON for
the dropout, empties the reservoir to under 0.2 mV. The level is the mean
VGON over the last 8 us of the 37 us after re-power, and the time is taken
from the start of the ramp as in gate_supply_startup. The figures before
and after the fix are listed below (schematic, runs sim-rst-before-CORNER
and sim-rst-after-CORNER).

==============================  ==========  ==========  ==========  ==========  ==========  ==========
figure                          ss_cold     ss_cold     tt          tt          ss_hot      ff_hot
                                before      after       before      after       after       after
==============================  ==========  ==========  ==========  ==========  ==========  ==========
sdx at the end of the dropout   1.096 V     0.338 V     1.195 V     0.223 V     0.189 V     0.116 V
highest START after re-power    0.04 mV     1.621 V     0.08 mV     1.803 V     1.622 V     1.985 V
VGON after re-power             1.004 V     1.808 V     1.804 V     1.820 V     1.800 V     1.805 V
restart to within 1%            none        16.2 us     20.0 us     11.9 us     28.9 us     8.1 us
==============================  ==========  ==========  ==========  ==========  ==========  ==========

Before the fix VGON at ss_cold was still climbing slowly at 1.06 V at the
end of the run, so the 33.5 us that the bench printed there is not a
settling time. At tt VGON recovered without START, in 20.0 us against the
cold start's 11.6 us. After the fix the restart repeats the cold start,
11.9 us at tt and 16.2 us at ss_cold. At ss_hot VGON is within 1% 15.9 us
after the ramp, but the limit cycle then dips to 1.778 V at 51 us and
leaves the band again until 28.9 us (scratch run sim-rst-scratch-ss_hot,
the same deck with VGON written out). It rises back to 1.817 V by 55.5 us,
a swing of about 39 mV, far wider than the ripple row's 3 us windows then
showed. The ripple row now reads 30 us windows (section 4). The restart
time row misses its 5 us at every corner, as gate_supply_startup does.

gate_supply_startup at tt and ss_cold reads 11.557 and 16.153 us before the
fix (runs sim-rst-su-before-CORNER) and 11.556 and 16.153 us after it (runs
sim-rst-su-a1-CORNER). The level before the dropout is 1.8049 V at ss_cold
and 1.8194 V at tt in both.

6. Open items
-------------

- Ripple, the worst of the three supplies, is 10.8 to 16.9 mV against
  7 mV, mostly at 1.62 V. With RUN tied off (scratch run sim-gs-N1-tt, the
  events bench at tt) the ripple was 6.2, 4.5 and 8.0 mV at 1.62, 1.80 and
  1.98 V, so at 1.62 V the boost doubler fires in regulation after a long
  run of pump decisions. An RC about twice as long (22 x 22 um, sim-gs-N2-tt) left
  16.9 mV at 1.62 V. RUN needs a rule that cannot fire in regulation, and
  the 8.0 mV at 1.98 V needs smaller events or less delay in the comparator
  path, whose limit cycle spans several events.
- Supply current reads 6.1 uA at tt and 1.80 V against 5 uA, and the level
  bench's window is too short to average the limit cycle. The split of
  the current between the analog branches and the switching of the clock
  buffer, comparator, flip-flops and doubler plates was not measured. The
  RC run detector also dumps its capacitor at each skip.
- Start-up takes 11.6 to 21.6 us against 5 us. The boost doubler is sized
  for 15 mV at 1.98 V on 80 pF, and the reservoir is now twice that.
- The clamp's level is 1.84 to 1.91 V at 10 uA, above the 1.84 V ceiling.
  The clamp only limits a runaway. The steps and the draw are held by the
  doubler stopping.
- Over mismatch four samples at tt and five at ff_hot leave 1.78 to
  1.83 V, with a sigma of about 20 mV. The preamplifier path's share of
  the offset (its pair, the followers and the comparator) must come down,
  for example with larger followers and comparator pair.
