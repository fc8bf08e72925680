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

The level shifters' output pull-ups now take their high level from
gate_supply, a res_high_po feed from VDD with a clamp of two diode-connected
pfet_g5v0d10v5 devices, which holds the on-gate level near 1.84 V at ff_hot
and within 6 mV of VDD at 1.62 V (doc/notes/gate-supply.rst).
