Off-stack gate-drain stress at 20 dBm
=====================================

1. Failure
----------

The compression bench prints the largest terminal voltages of every core
FET over the last 10 periods of the 20 dBm tone. The gate-drain voltage of
the top FET of an off stack exceeds the 1.95 V range of nfet_01v8 at both
corners, so the regulated rail does not keep every FET inside its range as
the plan intended.

The figures below come from the compression bench in `make signoff`, on the
schematic.

==========================  ========  ========  ========  ========
figure                      tt        ss_hot    ss_cold   ff_hot
==========================  ========  ========  ========  ========
largest abs(Vgd)            2.17 V    2.11 V    2.10 V    2.19 V
largest abs(Vgs)            1.84 V    1.68 V    1.66 V    2.03 V
largest abs(Vds)            1.70 V    1.73 V    1.75 V    1.61 V
least margin below Vth      0.41 V    0.32 V    0.29 V    0.57 V
share of FET 1 (off arm 2)  44.6 %    46.5 %    45.7 %    42.9 %
==========================  ========  ========  ========  ========

The worst FET is FET 1 of the off shunt arm 1, which carries the on
throw's full swing, and FET 1 of the off series arms reaches 1.98 V at tt.

2. Cause
--------

The top FET of an off stack takes 45 to 47% of the swing, because its body
and well capacitance unbalance the stack. Its gate sits near VNEG (-1.07 V
at tt) and follows the drain only in part, so at the drain's positive peak
the gate-drain voltage is VNEG less about half of the top FET's swing.

3. Fix
------

The shunt arms now have six FETs, and FET 1 of every arm carries a
drain-to-gate MIM (4 x 4 um on the series arm, 3.5 x 3.5 um on the shunt
arm). The sweep and the figures are in stack-rebalance.rst. The off FETs
stay within 1.95 V at tt, ss_hot and ss_cold, and at ff_hot they need VNEG
no deeper than -1.10 V.
