=============================
Gemthrow design review record
=============================

1. Findings
===========

The plan was reviewed before design work by working concrete cases through it.
Each finding below gives the failing case, its severity, the fix that the
design carries, the test or run that covers it, and whether that run has been
made. "Run" means the bench was simulated on the schematic at the corners named
in the status column. "Later" means the test belongs to a later stage of the
work and has not run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 24 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-1
     - Magic extracts the p-well to deep n-well junction only as a linear overlap
       capacitance. At ss_hot that overstates return loss by 5 dB and understates
       loss by 0.16 dB, and explicit junction diodes in the drawn cell cannot pass LVS.
     - blocks a row
     - The junction diodes live in sw_wells above the core, with drawn area and
       perimeter, and the project's extraction swaps the overlap capacitance for them.
     - sparams at ss_hot on the schematic, the raw extraction and the project's
       extraction, return loss within 1 dB.
     - Later (no layout yet).
   * - DR-2
     - Each off series arm loads ANT with its whole ladder, not only its top
       junction. The path then carries 0.77 pF and return loss at 3 GHz falls to
       9.3 dB at ss_hot.
     - blocks a row
     - The ladder capacitance is budgeted (0.55 pF with wiring), and each arm's
       deep n-well is tied to VDD through at least 20 kohm so that it is
       bootstrapped at RF.
     - width_sweep at ss_hot over 300 to 540 um with the tie, sparams printing
       each off arm's input capacitance.
     - Run in part. width_sweep at ss_hot chose 520 um (doc/notes/series-width.rst), and sparams prints 87 fF (tt) and 100 fF (ss_hot) per off arm, 561 fF on the path at ss_hot. The case with the tie removed has not run.
   * - DR-3
     - Stacked nfet_01v8 on-resistance with source and drain resistance is near
       1.05 kohm um at ss_hot, so a 480 um arm is 8.7 ohm and the path loses
       up to 1.21 dB.
     - likely miss
     - Loss budget taken at 1.05 kohm um, nrd and nrs set, width chosen from a bench.
     - fet_ron at tt, ss_hot and ff_hot, body at 0 and -0.5 V.
     - Run at tt, ss_hot and ff_hot: 923, 1243 and 1100 ohm um with the body at 0 V. The arm is 9.6 ohm at ss_hot, and the loss row still holds.
   * - DR-4
     - The on-arm body floats and a 20 dBm tone rectifies it to about -0.5 V,
       raising Ron by 15 to 29%. The figure depends on which window runs first.
     - likely miss
     - Well bootstrap, body levels taken from a transient after a throw change,
       body drift under 5 mV between the compression windows.
     - compression at ss_hot and ss_cold in both window orders, within 0.01 dB.
     - Run at tt in both orders, which agree within 0.003 dB (doc/notes/compression-windows.rst). A 20 dBm tone raises the on-arm bodies by about 0.15 V in 800 ns rather than rectifying them down, so there is no rectified level to start from. Drift between the windows is 3.8 mV at tt. The ss_hot and ss_cold runs in reversed order have not been made.
   * - DR-5
     - The inner nodes of an off stack have no DC path and sit near VNEG + 0.2 V,
       so the top FET turns on at the positive peaks of a 20 dBm tone.
     - margin risk
     - A res_high_po across every FET holds the inner nodes at 0 V.
     - arm_nodes at ss_hot (operating point of every inner node), then the top
       FET's gate-source voltage at 20 dBm with and without the resistors.
     - Run in part. arm_nodes holds n1 to n3 within 14 uV of 0 V at tt and ss_hot. The 20 dBm run without the resistors has not run.
   * - DR-6
     - An unregulated rail sits near -VDD, and at 20 dBm the top off FET then sees
       2.67 V gate to drain, outside the model's range.
     - blocks a row
     - VNEG regulated to about -0.6 VDD. The compression bench prints every core
       FET's largest terminal voltages and each off FET's least margin.
     - compression at ff_hot and ss_hot with the stress figures, startup at
       every corner with VNEG and its ripple.
     - Run in part. startup at every corner settles VNEG at -0.98 to -1.22 V with 7 to 17 mV of ripple. compression prints the stress figures at every corner, and the top FET of an off stack sees 2.10 to 2.19 V gate to drain, beyond 1.95 V (doc/notes/off-stack-stress.rst, listed open).
   * - DR-7
     - The wake-up bench flipped no level shifter, because the latches were set
       while VNEG was 0 V. Contention is worst at sf, -40 C and 1.62 V.
     - likely miss
     - Mismatch runs on the throws bench at ss_cold, where every latch flips
       against a settled VNEG. Shifters sized at sf, -40 C, 1.62 V with twice the
       needed current.
     - level_shifter at sf, -40 C, 1.62 V, 8 samples, settled VNEG.
     - Run outside CI. level_shifter at sf, -40 C, 1.62 V with 8 samples flips in 2.45 to 2.65 ns, with a stand-in arm load (doc/notes/neg-level-shifter.rst). The throws row at ss_cold routes every throw in all 8 samples.
   * - DR-8
     - A stopped slice with both bottom plates low discharges VNEG, and reversion
       in the non-overlap gap costs charge and current.
     - likely miss
     - A stopped slice freezes in its phase, the gap is placed for least
       reversion, throw-change recovery is budgeted.
     - cp_slice at tt and ss_cold over gaps of 0, 2, 5 and 10 ns, and the whole
       circuit with FAST, EN and throw steps at ss_cold and ff_hot.
     - Run in part. cp_slice at tt, ss_cold and ff_hot over the four gaps. The whole-circuit FAST and EN steps have not run. After the four throw changes of throws in slow mode, VNEG is 0.17 V short of its settled level at ss_cold, so recovery misses the plan's 2 us (listed open).
   * - DR-9
     - The body-to-well capacitance unbalances an off stack, and balancing
       capacitors would raise the load on ANT.
     - margin risk
     - No balancing capacitors. The design is judged by the stress and margin
       figures of DR-6.
     - compression at ss_hot with every FET's drain-source and gate-drain voltage.
     - Run at every corner. FET 1 of an off series arm takes 42.9 to 46.5% of the swing, and the gate-drain stress is listed open under DR-6.
   * - DR-10
     - A dead time of two cycles (200 ns) is shorter than four gate time constants
       plus the shifter delay (about 250 ns).
     - margin risk
     - DEAD is three cycles.
     - throws bench overlap check at ss_cold.
     - Run. throws at every corner and in 8 samples at ss_cold shows no overlap, with 299 to 306 ns between break and make.
   * - DR-11
     - Compression needs about 170k steps, 1.5 to 6 minutes a corner.
     - margin risk
     - Bodies start at their rectified level so that short windows suffice, and
       each bench's CPU time is recorded.
     - CPU time per bench in the README.
     - Run. CPU times per bench at tt are in the README.

2. Second review
================

A second reading of the plan raised four cases. Each is kept here with its
outcome.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - Id
     - Case
     - Outcome
     - Cover
   * - R2-1
     - A compression bench that starts both tones from the rectified body level
       cancels the Ron rise that it should measure.
     - Handled. The small tone is measured with the on-arm bodies at their no-RF level after the throw change, and the 20 dBm tone starts from that level with its drift printed. The feared rectification did not appear, since the bodies rise under the tone. The leakage-settled reference near 0 V takes milliseconds and was not simulated (listed open).
     - compression bench
   * - R2-2
     - Extraction without wire resistance lets the loss row pass while the drawn
       core loses 0.3 dB more.
     - Not built yet. The drawn core must be extracted with resistance along the
       RF path, and sparams and compression must fail without it.
     - listed in the open items
   * - R2-3
     - One fast-mode cycle of four slices can move VNEG past the 5% band, and
       the load alone brings it back too slowly.
     - Fixed. C_OUT is 100 pF against 1 pF flying capacitors, and wakeup judges every gate against the settled level from three starting VNEG levels (0, -0.4 and -0.8 V), late excursions included. The worst is 4.05 us at ff_hot.
     - wakeup bench
   * - R2-4
     - A short reset while SEL moves can connect the new throw before the old
       gates have discharged.
     - Fixed in the sequencer, which waits the full dead time after every reset release (8th CLK edge) and restarts on any reset pulse. The short-pulse case belongs to the logic bench, which is not built yet.
     - throws bench, logic bench (later)
