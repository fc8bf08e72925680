Disabled rail pulled towards VDD
================================

What failed
-----------

With EN low the rail did not rest at 0 V. The operating point put VNEG at
+1.44 V, and a fast wake-up from that level took 4.6 us at tt instead of
2.3 us. Every level shifter would hold its off arm's gate at that level, so
all series arms would be on while the pump is disabled.

Cause
-----

The vneg_sense divider runs from VDD to VNEG and is the only DC path on the
rail. With the slices stopped nothing opposes it, and VNEG rises until the
slice junctions clamp it: the p-well to top-plate diode in series with the
top-plate to n-well diode of the switch PMOS, about two diode drops above VSS.

Fix
---

The divider is fed from an inverter driven by EN, so that a disabled rail is
held at VSS through 2.4 Mohm and the divider draws no current. This adds EN
to the ports of vneg_sense (CLK EN VNEG PUMP VDD VSS), and the top's xsense
instance must pass EN.

Run
---

A deck of the rail alone (cp_clock, four cp_slice, vneg_sense, 97 pF of
kit capacitors on VNEG), schematic, tt, EN rising at 0.2 us with FAST high.
