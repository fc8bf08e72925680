VGON at the first connection in the throws bench
================================================

1. Failure
----------

In the clean-clone CI run of e195939 the throws bench read VGON's recovery
after the first connection at ss_hot as 2.58 us against the 2 us of
throw_change_vgon_recovery. VGON drooped only 7.6 mV at that change, and
the three later changes recovered in 0.65 us. A run of the same deck that
wrote VGON to a file gave 2.583 us again (run sim-diag-ss_hot, extracted
core, blocks from the schematic).

2. Cause
--------

The sequencer's outputs are low in the operating point, so every arm is
off there, and the reset state that the sequencer drives about 5 ns later
turns the four shunt arms on. Their gates swing from VNEG to VGON and take
about 6 pC from the 160 pF reservoir. VGON fell from its initial 1.800 V to
1.762 V within 40 ns (copy of that run's deck stopped at 400 ns with the
shunt drive traced, run diag-t0). At ss_hot and 1.62 V the small doubler
gains only about 4.6 mV/us over the load, so VGON was still at 1.771 V when
reset was released at 2.5 us. BOOST after the first connection then lifted
it to 1.818 V, its level after a throw change, and the recovery was
counted against the unsettled 1.771 V until VGON came back within 2% of
it.

The circuit itself was not at fault. After power-up the shunt gates charge
while VGON starts, long before reset is released.

3. Fix
------

VGON starts at 1.84 V in the operating point, 40 mV high, so that the
shunt gates' charge brings it to about 1.80 V. The gate drive of the
clamp stayed at 0.33 to 0.35 V (off) over the whole run at ss_hot.

The table below gives VGON's recovery after the worst throw change with
the new start (runs sim-diag2-CORNER, extracted core).

=========  ===================  ==================
corner     before the fix       with the fix
=========  ===================  ==================
tt         0.75 us              0.753 us
ss_hot     2.58 us              0.765 us
ss_cold    0.75 us              0 us (droop under 2%)
ff_hot     0.95 us              0.752 us
=========  ===================  ==================

The figures before the fix are those of the clean-clone CI run of e195939.
At ss_hot VGON was 1.806 to 1.807 V over the slow-mode window before reset
with the fix, and it still rises by about 4 mV/us there, which is the
on-gate supply's own slow approach at 1.62 V (doc/notes/gate-supply-doubler.rst).
