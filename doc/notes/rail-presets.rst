Rail presets after the ratio change
===================================

1. Failure
----------

After the vneg_sense divider moved from 0.6 VDD to 0.545 VDD, a local
``signoff run signoff/gemthrow.toml`` on the schematic failed in three
benches. sparams stopped at three corners with VNEG 4.9% (tt) from its
slow-mode level, wakeup read 6 us (no settling) at ss_cold with fast mode
6.9% short of the slow level, and idle read -0 uA at tt.

2. Cause
--------

Each of these decks preset VNEG at -0.59 to -0.61 VDD, just deeper than the
old level. Against the new level that start was 8 to 12% too deep, and
only the divider's current of about 1 uA bleeds a rail that is too deep, at about 10 mV a
microsecond into 100 pF. The slow-mode reference runs therefore never
reached regulation, and in idle the pump never ran. sparams also ran at the
default tolerance, which moved its regulated level by several percent.

3. Fix
------

Every deck that presets the rail now starts it just short of the new level
(-0.53 VDD in wakeup and idle, -0.54 VDD in compression, -0.545 VDD in
sparams), so slice 0 takes it down within the first microsecond. sparams
runs at reltol 1e-4 and holds slow mode for 2.5 us before its throw change.
In the clean-clone CI run of cc913c2 sparams then read a rail error of at
most 0.17%, wakeup 2.36 to 2.86 us and idle 5.7 uA at tt (schematic).
