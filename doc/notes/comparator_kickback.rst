Regulator comparator biased by its own kickback
===============================================

What failed
-----------

The rail ran through its regulated level of -1.08 V to -1.45 V at tt before
PUMP fell. With the midpoint swept alone, the comparator still asked for a
pump cycle at a midpoint of -60 mV, where it should stop at 0 V.

Cause
-----

At the start of each decision the comparator's tail rises by about 1 V and
couples through the input device's gate capacitance into the divider
midpoint. The midpoint is a 560 kohm node with only tens of fF on it, so it
jumped by +20 to +70 mV just as the latch decided. The other input sits on
VSS and does not move, so the error is one-sided.

Fix
---

Speed-up capacitors of 150 fF units, three from the midpoint to the divider
top and five from the midpoint to VNEG, put 1.2 pF on the midpoint in the
same ratio as the resistors. The kick is now under 10 mV at the midpoint and
the comparator trips at VNEG = -1.08 V. The capacitive ratio also keeps the
midpoint's step response equal to the resistive ratio.

Run
---

vneg_sense alone with VNEG ramped from -1.00 to -1.16 V in 3 us, schematic,
tt, then the rail deck of rail_disabled_level.rst.

Larger input pair
-----------------

The 8/1 um input pair of rail-level-mismatch.rst has eight times the gate
area of the 2/0.5 um pair, and the kick grew with it. Over the two CLK
periods before the fine trip, vneg_sense alone at tt (schematic, VNEG
ramped) swings the midpoint by 100 mV peak to peak, against 20 mV with the
old comparator. The kick moved the fine trip from 0.548 to 0.563 VDD with
the old divider, so the strip below the midpoint was shortened to put the
clocked trip back at 0.545 to 0.549 VDD. The divider's DC crossing now sits
at about 0.530 VDD, and every figure that takes the rail level from the
divider alone reads it about 3% shallow.
