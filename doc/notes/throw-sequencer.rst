Throw sequencer timing
======================

1. Operation
------------

throw_sequencer registers THROW_EN and SEL through two flip-flops and
compares the result with the throw that is connected. On the first CLK edge
that sees a difference, every series arm is turned off and every shunt arm
on. The new request is held, and after DEAD = 3 further CLK edges with the
request unchanged the new throw's shunt arm is turned off and its series
arm on. A request that moves during the dead time restarts it, so a throw
is only connected once its request has been still for the whole dead time.
THROW_EN low leaves every series arm off and every shunt arm on.

BOOST is asserted on the break edge and stays high while the arms are open
and for 16 edges after the make, so the coarse decision can run slices 1
to 3 while the two arms that turn off take their gate charge from VNEG. A throw change
moves about 12 pC, and four slices restore about 2.6 pC a cycle at 1.62 V,
so the coarse part of the recovery needs about five cycles. The count of
16 leaves three times that, and the coarse decision stops slices 1 to 3
once VNEG is within about 4% of its level, so a long BOOST costs no
overshoot. BOOST is also asserted after every reset release until 16 edges
after the first make, and is low during reset.

All outputs are flip-flops, so no output glitches between edges.

2. Reset
--------

RST_N low clears a two-stage reset synchroniser at once, and the outputs go
to all series off and all shunts on without waiting for CLK. The
synchroniser releases on the second CLK edge after RST_N rises. The input
synchronisers and the dead-time counter restart from their reset values,
so the requested throw is connected no earlier than the eighth edge after
RST_N rises. A reset pulse of any length, even one shorter than a CLK
period, restarts that count.

3. Cycle counts
---------------

The table below gives the rising CLK edge, counted from the event, on which
the outputs change.

======================================  ==============  ================  ================
event                                   series off      new series on     BOOST low
======================================  ==============  ================  ================
THROW_EN or SEL changes                 3rd edge        6th edge          22nd edge
RST_N rises, throw requested            (already off)   8th edge          24th edge
RST_N falls                             at once         (stays off)       at once
======================================  ==============  ================  ================

At 10 MHz the break-to-make time is exactly 300 ns and a throw change takes
from 500 to 600 ns from the SEL edge. BOOST falls on the 22nd CLK edge after
the SEL edge, 2.1 to 2.2 us at 10 MHz as the table gives.

4. Co-simulation
----------------

throw_sequencer_cosim packs the inputs as {clk, rst_n, throw_en, sel[1:0]}
and the outputs as series arms 1 to 4, shunt arms 1 to 4 and BOOST. The
ivlng bridge maps a vector to the d_cosim port list most significant bit
first, which was checked with a three-bit shift in a scratch deck.
throw_control thresholds its inputs at VDD/2 with no unknown band, because
a clock passing through an unknown level gives Icarus two rising edges.
