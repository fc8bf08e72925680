Ripple spur at ANT from the transistors
=======================================

1. Design
---------

In slow mode VNEG and VGON each carry a sawtooth at the rate of their own
pump or doubler events. VGON sits on the gates of the on series arm and the
three on shunt arms, and VNEG on the gates of the off arms, so both ripples
reach ANT through the gate resistors and gate capacitance of the core. The
model bench reports the larger of the two spurs as ``spur_dbm`` (row
ripple_spur_model, -90 dBm, stretch). The project row ant_spur_fft judges
the same spur from the whole circuit at tt and ff_hot, against the same
-90 dBm.

2. Bench
--------

The spectrum is taken in the idle bench (benches/idle.sp), which now runs
with throw 1 connected (CTL_S1 high, CTL_H1 low, BOOST low). The reset state
that the bench held before has no on series arm, so VGON's path to ANT
through that arm was absent. Sharing the run adds one whole-circuit run to
CI (idle at ff_hot), where a separate spur bench would add two. The current
row is unchanged by the connected throw. At tt the bench gives 13.733 uA
against 13.735 uA in the reset state (runs sim-spur-tt and
sim-spur-idle-base-tt, extracted core).

The transient keeps only 2 to 8 us, which is 60 whole CLK periods after VNEG
and VGON have settled. V(ANT), VGON and VNEG are linearized on the 1 ns grid
of the run and transformed with ngspice's flat-top window. ngspice pads the
6001 points to 8192 and scales by the padded length, so the deck scales the
lines back by 8192/6001. The bench prints the figures below.

===================  =========================================================
figure               meaning
===================  =========================================================
ant_spur_dbm         largest line of V(ANT) from 1 to 100 MHz, as dBm of a
                     sine into the 50 ohm load at ANT
ant_spur_mhz         frequency of that line
vgon_spur_line_uv    line of VGON at that frequency, peak
vneg_spur_line_uv    line of VNEG at that frequency, peak
vgon_ripple_mv       peak-to-peak VGON over the 6 us window
===================  =========================================================

The runs were made with::

    signoff sim signoff/gemthrow.toml idle --corner tt --samples 0 -j 1 --out build/sim-spur-tt
    signoff sim signoff/gemthrow.toml idle --corner ff_hot --samples 0 -j 1 --out build/sim-spur-ff_hot

3. Results
----------

The table below gives the figures of the two runs. Both simulate the drawn
core from the project's merged-finger extraction, with the rail blocks,
level shifters and on-gate supply as schematics. The row is met at both
corners, with about 15 dB of margin.

===================  ===============  ===============  ==========
figure               tt               ff_hot           limit
===================  ===============  ===============  ==========
ant_spur_dbm         -105.12 dBm      -105.44 dBm      -90 dBm
ant_spur_mhz         1.343 MHz        2.076 MHz
vgon_spur_line_uv    750 uV           724 uV
vneg_spur_line_uv    2618 uV          2685 uV
vgon_ripple_mv       5.25 mV          5.59 mV
idd_slow_ua          13.733 uA        21.684 uA        60 uA, tt
run                  sim-spur-tt      sim-spur-ff_hot
===================  ===============  ===============  ==========

The largest line falls near the pump's slow-mode event rate (1.425 MHz in
the model at tt), at the lower edge of the band. At tt the lines above it
fall off slowly (run sim-spur-floor-default-tt, the same deck), with
-105.28 dBm at 3.05 MHz, -107.92 dBm at 5.62 MHz and -109.26 dBm at
10.13 MHz, and nothing from 50 to 100 MHz exceeds -115.3 dBm. Above 4 MHz
each line at ANT lies 52 to 58 dB under VNEG's line in the same bin, while
the ratio to VGON's line scatters from 28 to 49 dB. VGON couples to ANT at
no more than about -52 dB, so these lines come mostly from VNEG through the
off arms.

4. Numerical floor
------------------

ANT sits near 0 V, and the spur is 1.75 uV peak against ngspice's default
vntol of 1 uV, so the line was checked against two variants of the tt deck.
Each of the three runs below is the deck that signoff wrote for run
sim-spur-tt, with extra prints of the line at 1.343 MHz and of the largest
line from 5 to 100 MHz, run by hand in its own folder with that run's
ngspice start-up file (``SPICE_USERINIT_DIR=build/sim-spur-tt/spice ngspice
-b run.sp``). The held run replaces the CLK pulse source by 0 V. The
unchanged deck reproduces run sim-spur-tt to the last printed digit.

=========================  ================================  ============  =========  =======================
run                        change                            spur          at         largest, 5 to 100 MHz
=========================  ================================  ============  =========  =======================
sim-spur-floor-default-tt  none                              -105.116 dBm  1.343 MHz  -107.918 dBm, 5.616 MHz
sim-spur-floor-tight-tt    reltol 1e-5 (from 1e-4), vntol    -105.113 dBm  1.343 MHz  -107.918 dBm, 5.616 MHz
                           1e-9 (from 1e-6)
sim-spur-floor-held-tt     CLK held low                      -191.4 dBm    1.099 MHz  -208.5 dBm, 5.250 MHz
=========================  ================================  ============  =========  =======================

With tolerances ten and a thousand times tighter, every bin from 1 to
100 MHz above -120 dBm moves by at most 0.04 dB, and every bin above
-140 dBm by at most 0.14 dB. With CLK held the pump and the doubler stop,
VGON sags by 52 mV over the window, and what remains at ANT is the window's
leakage of that droop, 86 dB under the spur. The line is therefore the
circuit's and not the solver's. The tight run took 427 s of CPU against
217 s for the default one, so the bench keeps its present tolerances.

5. Comparison with the model
----------------------------

The model bench at tt (run sim-spur-model-tt, model on the extracted core)
gives ``spur_dbm`` = -107.42 dBm, VNEG's spur from a 7.09 mV sawtooth at an
event rate of 1.425 MHz. VGON's spur is -111.01 dBm, from a 1.72 mV line at
1.00 MHz in the model's own gate_supply deck. The transistor figure at tt is
2.3 dB above the model's.

The model takes the larger of the two spurs, but in the whole circuit both
rails have lines in the same bin. With the model's couplings (-64.5 dB from
VNEG at 1.425 MHz and -65.8 dB from VGON at 1.00 MHz), the VNEG line of 2.62 mV alone
gives -106.1 dBm and VGON's 0.75 mV adds up to 0.39 uV to the 1.56 uV at
ANT, which spans the measured 1.75 uV. The model's sawtooth fundamental of
VNEG (2.26 mV) is also 1.3 dB under the line that the whole circuit shows.

6. Limits of the check
----------------------

The row runs at each corner's own supply, 1.80 V at tt and 1.98 V at ff_hot.
VGON's ripple is largest at 1.62 V and the hot corners (up to 54.7 mV over
30 us in gate_supply_events, runs sim-lead-ev30-CORNER, listed as
gate_supply_ripple), and neither ss corner is run here. Most of that swing
comes from the run timer's cycle of about 13 us, far below the 1 MHz edge
of the band. The
throw connected is throw 1 only. The line's frequency follows the event
pattern of the pump, so it moves between runs at 1 to 3 MHz, and the row
judges the band's largest line wherever it falls.
