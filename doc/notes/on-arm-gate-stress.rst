On-arm gate stress at 1.98 V
============================

1. Failure
----------

At ff_hot the compression bench prints 2.027 V gate to source and 2.056 V
gate to drain (schematic, 20 dBm, last 10 periods), both on FETs of the on
series arm 1, against the 1.95 V range of nfet_01v8. The off FETs reach
1.991 V at the same corner, which the flatter rail of stack-rebalance.rst
fixes.

2. Cause
--------

An on gate sits at VDD through its level shifter, so an on FET holds the
full supply from gate to channel with no RF at all (1.98 V at ff_hot). The
tone adds the drop across the FET's own on-resistance, about 0.05 to
0.08 V at the 20 dBm peaks. No arm size changes either part.

3. Fix
------

Not made, because the fix lies outside the arms. The on-gate level must
stay at or below about 1.87 V at 1.98 V supply, for example from a
high-side rail of the level shifters that is clamped below VDD. Until
then the core_vgs_20dbm and core_vgd_20dbm rows fail at ff_hot.
