Model share of the off stack
============================

1. Failure
----------

The model first took the voltage share of an off series arm from the
core's body ports alone, since a body that floats at RF should sit at the
mean of its drain and source. Rebuilt from the bodies of arm 2 at 1.9 GHz
and tt, the inner nodes were not monotonic (the second node above the
first), so no share could be read.

2. Cause
--------

The four bodies of an arm sit in one deep n-well, which its 50.7 kohm tie
leaves floating at RF. Each body is coupled to that well and to its gate as
strongly as to its own drain and source, so it does not sit at their mean.

3. Fix
------

The share and the gate swings come from a standalone off series arm (its
throw held by an on shunt arm and 50 ohm) and a standalone off shunt arm,
read at the arm cells' own nets n1 to n5 and g1 to g6. At tt the model
bench gave 44.1, 23.1, 15.1 and 17.8% for FETs 1 to 4, against 43.5, 23.2,
15.3 and 18.0% from the compression bench at 20 dBm, and a least margin of
0.555 V at 20 dBm against 0.57 V (both schematic). Note that these figures
stay those of the schematic arms once sw_core is simulated from its layout.

4. Drawn core
-------------

The stack deck now reads the same nets inside the off arms of the drawn
core, the sw_core of the extraction, with throw 1 on and ANT driven at
1.9 GHz (model-p01db.rst, section 5). At ss_hot the model bench gives
40.6, 23.6, 17.0 and 18.8% for FETs 1 to 4 (run m3_ss_hot, model on the
extracted core), against 40.5, 23.6, 17.0 and 18.9% from the compression
bench on the extracted core (run comp_base_ss_hot), and the two agree
within 0.1 point at every corner.
