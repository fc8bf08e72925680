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
     - Run. Magic's extraction holds 2567 fF of p-well to deep n-well and deep n-well to substrate overlap capacitance in all. sparams at ss_hot with that capacitance and sw_wells together gave 7.07 dB return loss, against 10.83 dB on the schematic with the diodes alone, so the project's merged-finger extraction drops the overlap capacitance and keeps the diodes. It then gives 8.28 dB, and the remaining 2.5 dB is the drawn core's own capacitance (doc/notes/extracted-core.rst, return loss listed open).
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
     - Run in part. width_sweep at ss_hot chose 520 um (doc/notes/series-width.rst), and sparams prints 102 fF per off arm and 564 fF on the path at ss_hot. With every series arm's tie shorted to VDD (the planted fault well_tie_shorted) sparams at ss_hot gave 128 fF per off arm, 857 fF on the path, 7.99 dB return loss and 1.35 dB loss, on the schematic core. Since the core is drawn that fault reaches only the schematic arm. Under it signoff finds that the drawn core is no longer an extraction of the patched arm (four res_generic_m1 in the schematic, none in the layout) and simulates no RF row (sparams at tt, run wts_sp_tt), and return loss already fails on the drawn core, so it is listed as not caught. A second arm slip is planted in its place, series_half_width, which draws and netlists every series FET at 260 um instead of 520 um. LVS still matches (run in a scratch copy), and the core's loss row of the sw_core configuration reads 1.53 to 1.87 dB against 1.2 dB over the corners (RC extraction, run half_core), so the slip is caught. Dropping the drain-gate MIM of series FET 1 from both views was tried first and is not planted, because no row caught it: vgd_max_v stayed at 1.89 V at tt and 1.90 V at ff_hot (compression, extracted core, runs mim_tt and mim_ff_hot). At 20 dBm the on arm's deep n-well fell to 0.009 V at tt and -0.165 V at ss_cold (compression, extracted core, runs cx_tt_r0 and cx_sscold_r0), so every arm's well now has a 5/0.5 um nfet_g5v0d10v5 clamp from VDD, judged by the project row well_reverse_20dbm (at least 0.1 V) at every corner. sw_wells then took the drawn well sizes of the layout's report in place of those of a two-row fold (doc/notes/well-swing.rst).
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
     - Run outside CI on the extracted core at 0.545 VDD with the well clamp, at ss_hot and ss_cold in both orders (runs cw_sshot_r0, cw_sshot_r1, cw_sscold_r0 and cw_sscold_r1, doc/notes/compression-windows.rst). The orders agree within 0.0032 dB at ss_hot and 0.0046 dB at ss_cold, and agreed within 0.0066 and 0.0032 dB before the clamp. The small tone now starts from the leakage-settled body level of an operating point of the on arm alone.
   * - DR-5
     - The inner nodes of an off stack have no DC path and sit near VNEG + 0.2 V,
       so the top FET turns on at the positive peaks of a 20 dBm tone.
     - margin risk
     - A res_high_po across every FET holds the inner nodes at 0 V.
     - arm_nodes at ss_hot (operating point of every inner node), then the top
       FET's gate-source voltage at 20 dBm with and without the resistors.
     - Run. arm_nodes holds n1 to n3 within 14 uV of 0 V at tt and ss_hot. compression at ss_hot on the extracted core with every drain-source resistor taken out of a scratch copy of the arm netlists and the extraction (run nord_ss_hot) gave a least off-FET margin of 0.10 V and a largest Vds of 1.98 V, both missing their rows, against 0.51 V and 1.42 V with the resistors (CI run of 983b464), so the resistors stay.
   * - DR-6
     - An unregulated rail sits near -VDD, and at 20 dBm the top off FET then sees
       2.67 V gate to drain, outside the model's range.
     - blocks a row
     - VNEG regulated to about -0.6 VDD. The compression bench prints every core
       FET's largest terminal voltages and each off FET's least margin.
     - compression at ff_hot and ss_hot with the stress figures, startup at
       every corner with VNEG and its ripple.
     - Run. With the rail at 0.545 VDD startup settles VNEG at -0.88 to -1.08 V with 7.5 to 8.7 mV of ripple, and compression on the drawn core gives at most 1.84 V gate to source, 1.89 V gate to drain and 1.46 V drain to source at any corner, with at least 0.49 V of off-FET margin (983b464, and the same figures in the CI run of 1151c7d with the well clamp). Before the stacks were rebalanced the top FET of an off stack saw 2.10 to 2.19 V gate to drain (doc/notes/off-stack-stress.rst).
   * - DR-7
     - The wake-up bench flipped no level shifter, because the latches were set
       while VNEG was 0 V. Contention is worst at sf, -40 C and 1.62 V.
     - likely miss
     - Mismatch runs on the throws bench at ss_cold, where every latch flips
       against a settled VNEG. Shifters sized at sf, -40 C, 1.62 V with twice the
       needed current.
     - level_shifter at sf, -40 C, 1.62 V, 8 samples, settled VNEG.
     - Run outside CI. level_shifter at sf, -40 C, 1.62 V, VNEG settled at -0.97 V, 8 samples, with the block's well junctions: rising flip 2.45 to 2.67 ns, falling flip 1.12 to 1.19 ns, 5.31 pC drawn from VNEG a falling flip (doc/notes/crossings.rst). The throws row at ss_cold routes every throw in all 8 samples.
   * - DR-8
     - A stopped slice with both bottom plates low discharges VNEG, and reversion
       in the non-overlap gap costs charge and current.
     - likely miss
     - A stopped slice freezes in its phase, the gap is placed for least
       reversion, throw-change recovery is budgeted.
     - cp_slice at tt and ss_cold over gaps of 0, 2, 5 and 10 ns, and the whole
       circuit with FAST, EN and throw steps at ss_cold and ff_hot.
     - Run. cp_slice at tt, ss_cold and ff_hot over the four gaps. mode_changes at ss_cold and ff_hot (FAST 1-0-1, EN 1-0-1, four throw changes in slow mode) on the drawn core at 0.545 VDD lifts VNEG by 5.5 to 7.2% at a throw change and recovers within 1.15 us, with at most 0.53% beyond the slow-mode level (doc/notes/mode-changes.rst). throws now judges overshoot and recovery as project rows.
   * - DR-9
     - The body-to-well capacitance unbalances an off stack, and balancing
       capacitors would raise the load on ANT.
     - margin risk
     - No balancing capacitors. The design is judged by the stress and margin
       figures of DR-6.
     - compression at ss_hot with every FET's drain-source and gate-drain voltage.
     - Run at every corner. On the drawn core FET 1 of an off series arm takes 37.1 to 40.0% of the swing (CI run of 1151c7d; 37.5 to 40.5% in 983b464, 42.9 to 46.5% on the schematic core before the rebalance), and every core FET stays within 1.95 V (DR-6).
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
     - Run. The wall time of each bench under CI's load is in the README. The clean-clone CI run of 531ed10 took 49 minutes (2940 s), and that of 008b28f 63 minutes (3776 s), with compression at 3358 s and throws at 3250 s of 15,420 s summed over its benches.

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
     - Handled. The whole-circuit benches simulate the merged-finger extraction, which carries the resistance of every net that carries RF current, and the drawn core's loss of 1.46 dB at ss_hot fails the loss row (listed open). The sw_core configuration's loss row on the RC extraction catches the planted fault single_via_band.
     - sparams, core_loss
   * - R2-3
     - One fast-mode cycle of four slices can move VNEG past the 5% band, and
       the load alone brings it back too slowly.
     - Fixed. C_OUT is 100 pF against 1 pF flying capacitors, and wakeup judges every gate against the settled level from three starting VNEG levels (0, -0.4 and -0.8 V), late excursions included. The worst is 4.05 us at ff_hot.
     - wakeup bench
   * - R2-4
     - A short reset while SEL moves can connect the new throw before the old
       gates have discharged.
     - Fixed in the sequencer, which waits the full dead time after every reset release (8th CLK edge) and restarts on any reset pulse. The logic bench drives short reset pulses (30 ns between edges, 50 ns across an edge and 1 ns in the dead time) while SEL moves with THROW_EN high, and finds no error.
     - throws bench, sequencer bench

3. Review of the first cut and of the revised plan
==================================================

The first cut was read as a design review, and the revised plan was then
read against its figures. Each finding below names the run that covers it.
Unless a figure says otherwise it comes from the schematic with the rail
regulated at 0.545 VDD, from the clean-clone CI run of cc913c2. Figures on
the drawn core come from the clean-clone CI run of 983b464, with sw_core
from its merged-finger extraction, unless they name the CI run of 1151c7d
or another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 24 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - FC-1
     - At 20 dBm FET 1 of an off stack saw 2.10 to 2.19 V gate to drain, beyond
       the 1.95 V range of nfet_01v8.
     - blocks reliability
     - Six-FET shunt stacks, a drain-gate MIM on FET 1 of every arm (4 x 4 um
       series, 3.5 x 3.5 um shunt), the rail at 0.545 VDD and the on-gate
       level clamped at high supply.
     - compression at every corner with the project rows core_vgs_20dbm,
       core_vgd_20dbm, core_vds_20dbm and off_fet_margin_20dbm.
     - Run at every corner. At ff_hot the on gates sat at VDD and the on FETs
       read 2.03 V gate to source and 2.06 V gate to drain, so the level
       shifters now take their high level from gate_supply (1.84 V at ff_hot,
       doc/notes/gate-supply.rst), and compression at ff_hot gives 1.89 V and
       1.92 V. H2 and H3 at tt went from -45.6 and -56.4 dBc to -47.3 and
       -57.1 dBc (doc/notes/stack-rebalance.rst). On the drawn core the on
       FETs reached 1.956 V gate to drain at ff_hot, so the clamp devices
       are now 240 um, and every core FET stays within 1.89 V at every
       corner (983b464). The clamp is now referenced to a bandgap cell
       (section 4), which holds VGON at 1.80 V at ff_hot, and the on FETs
       there reach 1.91 V gate to drain (CI run of 531ed10).
   * - FC-2
     - sparams took its AC levels with VNEG 4 to 16% short of the slow-mode level.
     - breaks a requirement
     - BOOST after each throw change, and a settled-rail check in sparams and compression.
     - Project rows sparams_rail and compression_rail (at most 2%), throw_change_recovery.
     - Run at every corner in the sign-off run.
   * - FC-3
     - Fast mode settled 7% beyond the slow-mode level at ff_hot, and wakeup
       judged the gates against the fast level.
     - blocks a row once judged right
     - Two-threshold regulation, and wakeup judged against a slow-mode run in the same deck.
     - wakeup from 0, -0.4 and -0.8 V.
     - Run. Before the ratio change fast mode ended 0.61 to 0.99% beyond the
       slow level at tt, ss_cold and ff_hot. Most of the 7% was an artefact of
       the time step (doc/notes/comparator-time-step.rst).
   * - FC-4
     - The 20 dBm tone lasted 21 ns, and a longer run stopped with 'timestep too small'.
     - likely miss
     - Tones of 40 and 290 periods, step bounded at a twentieth and a fortieth
       of a period, reltol 1e-4, drift, rail and VNEG-load figures printed.
     - compression drift rows and its printed VNEG load against one slice.
     - Run. The stop was numerical (doc/notes/compression-timestep.rst). The off
       bodies still drift by 82 to 122 mV per 100 ns at the end of the tone,
       held only against 150 mV.
   * - FC-5
     - neg_level_shifter left its well junctions out.
     - margin risk
     - Project junction cards with drawn areas.
     - startup and wakeup rerun.
     - Run at every corner in the sign-off run.
   * - RP-1
     - BOOST by fixed count drives VNEG toward the fast level after every throw change.
     - blocks a row
     - The coarse decision gates slices 1 to 3, and throw changes are spaced 3 us apart.
     - Project rows throw_change_overshoot (at most 5%) and throw_change_recovery (at most 2 us).
     - Run at every corner. Over mismatch one of three ff_hot samples
       overshot by 5.22% at the earlier 0.6 VDD ratio. The comparators were
       then enlarged and the coarse tap moved to 26 um below the midpoint.
       Over 8 samples the coarse trip stays 3.21% (ss_cold) and 3.23%
       (ff_hot) short of the fine trip, against 2% (vneg_sense, schematic,
       runs b3_vs_ss_cold and b3_vs_ff_hot). The throws bench now holds
       slow mode for 2.3 us before its level is taken, and over 8 ff_hot
       samples it overshoots by at most 1.32% and recovers within 1.45 us
       (run thr38_ff_hot, extracted core, doc/notes/rail-level-mismatch.rst).
   * - RP-2
     - A shallower rail alone cannot meet both stress and margin limits.
     - blocks a row if chosen
     - Stress fixed in the stacks by six-FET shunts and drain-gate MIMs, and the
       rail lowered to 0.545 VDD only after that.
     - Sweep at tt, ss_cold, ss_hot and ff_hot (doc/notes/stack-rebalance.rst).
     - Run on a core-only deck with ideal gate rails.
   * - RP-3
     - A longer tone and a flat extraction multiply the compression CPU.
     - blocks the compression row in CI
     - Coarse step until the last 20 periods, and the project's own extraction
       with merged fingers if the flat one runs over.
     - CPU per bench in the README.
     - Run. sparams on the flat extraction took 905 CPU-s at tt, so the
       whole-circuit benches simulate the project's merged-finger extraction
       (40 FETs, 424 resistors, 926 capacitors, signoff's extracted key). On
       it idle took 93 CPU-s at tt against 71 s on the schematic
       (doc/notes/extracted-core.rst). CPU per bench under CI's load is in
       the README.
   * - RP-4
     - A 2 mV window rule passes a draining rail and fails on ordinary pump events.
     - likely miss
     - Drift per 100 ns, VNEG as a mean over whole CLK periods, net VNEG load against one slice.
     - compression prints and project rows.
     - Run at every corner.
   * - RP-5
     - A strap file written from the script's intent cannot see a strap reduced to one via.
     - likely miss
     - sw_core's loss row on Magic's RC extraction, and the strap file held to it within 10%.
     - Planted fault single_via_band in signoff/sw_core.toml, and tests/test_core_straps.py.
     - Run. The fault reads 1.34 to 1.53 dB against 1.2 dB at every corner,
       and the strap file gives 3.14 ohm against 3.28 ohm extracted. The
       whole-circuit benches now see the drawn resistance through the
       merged-finger extraction, which reduces Magic's RC extraction exactly
       onto each FET's terminals (3.26 ohm ANT to RF1 with the series
       channels shorted).

4. Review of the referenced on-gate clamp
=========================================

The bandgap-referenced clamp of gate_supply changed the architecture, so it
was reviewed against the requirements and its design note by working cases
through it on the schematic of the block alone, with scratch benches and
corners (runs under the review's own folder, named below). Its first
finding, the spread over mismatch, came from the block's own mismatch run
before the review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 24 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - GS-1
     - Over 32 fixed-seed samples at ff_hot the first cut's level at 1.98 V
       had a sigma of 33 mV, because the cell multiplies the amplifier's
       offset about 16 times.
     - likely miss
     - 1 : 24 cell, which lowers the gain to about 10, and an amplifier pair
       and mirror of four times the area.
     - Project row gate_supply_high_mismatch (8 samples at tt and ff_hot).
     - Run. Sigma 10.6 mV over 32 samples, 1.787 to 1.835 V over the row's
       samples (runs mm32_n24, g6mm_tt, g6mm_ff_hot, doc/notes/gate-supply-cold.rst).
   * - GS-2
     - At fs, 85 C and 1.98 V the amplifier's output device had 0.19 V of
       drain to source, the loop gain fell to 11 dB and the level to 1.826 V,
       1.848 V in one of 8 samples.
     - likely miss
     - 32/1 um shunt, which works on about 0.1 V less gate.
     - gate_supply bench at fs, 85 C, 1.98 V over 8 samples (scratch corner).
     - Run. 1.809 V, 1.793 to 1.835 V over the samples (run g6mm_fs_85_hi).
       No sign-off corner holds fs, so no row covers it.
   * - GS-3
     - A supply step from 1.62 to 1.98 V with an edge of 10 ns to 1 us takes
       VGON to 1.96 V for up to 1.9 us, because the shunt gate slews from
       0 V on under 1 uA while the feed charges VGON in 0.23 us. The same
       delay lets VGON rise to 1.874 V during the start-up ramp at ff_hot and
       about 50 mV above its level after a throw change with the clamp
       engaged.
     - likely miss
     - None made. The shunt gate would be held just below conduction while
       the clamp is off, or the amplifier given more output current.
     - Scratch benches rev_steps and rev_throw (runs sh_32/steps_CORNER,
       sh_32/throw_ff_hot).
     - Run, listed open (gate_supply_transient in signoff/pending).
   * - GS-4
     - A 10 ns power-up ramp at ff_hot lets the shunt pull VGON down to
       1.05 V before it settles.
     - cosmetic
     - Falls out of the fix of GS-3.
     - Scratch bench rev_fastwave (review run fastwave_ff_hot).
     - Run. Start-up 1.87 us, within the 5 us of gate_supply_startup.

5. Review of the RF path revision
=================================

The revised plan (a kit inductor at ANT, wider series arms, VGON from a
doubler, parasitic corners and a cut in the path resistance) was read by
hand calculation before any of it was built. The table below names the
run for each of its findings that the on-gate supply and the throw-change
work have reached. Figures name their runs, and "CI run" means the
clean-clone CI run that the README quotes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 24 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - RV-1
     - Fed from a doubler, VGON's pole falls under the clamp loop's unity
       gain (4 to 11 degrees of margin), and the clamp's amplifier is too
       slow and too low at its output to gate a pump or drive a follower.
       At 1.62 V the clamp must regulate, which no loop row tested.
     - blocks rows
     - gate_supply is regulated by a clocked comparator behind a static
       preamplifier on the bandgap cell, which gates one doubler event
       each CLK cycle. BOOST enlarges the events. A diode feed from VDD
       starts the cell and turns off above VDD less a threshold. The
       clamp stays as the fast limit with its gate resting just below
       conduction.
     - gate_supply, gate_supply_events, gate_supply_startup and
       gate_supply_loop at every corner, the levels and loop at 1.62,
       1.80 and 1.98 V (doc/notes/gate-supply-doubler.rst).
     - Run. In the CI run of 008b28f: loop 70.6 to 81.3 degrees and
       0.104 to 0.132 MHz over 1.62, 1.80 and 1.98 V, supply steps 1.814
       to 1.824 V, recovery after a 12 pC draw 0.56 to 0.96 us (schematic
       on-gate supply), as in the design runs sim-gs-MLP-CORNER and
       sim-gs-LEV-CORNER. Ripple, supply current, start-up, restart time,
       the level over mismatch and the level at ss_cold are missed and
       listed in signoff/pending (section 6).
   * - RV-2
     - VGON above 1.843 V at any moment takes the on FETs past 1.95 V
       gate to drain at 20 dBm and ff_hot.
     - likely miss
     - VGON 1.78 to 1.83 V and at most 1.84 V at any time, the ceiling
       checked with VGON held at 1.84 V.
     - compression_vgon_high at ff_hot, ss_hot and ss_cold, outside CI,
       extracted core (doc/notes/vgon-ceiling.rst); rows
       gate_supply_step_peak and gate_supply_draw_peak.
     - Run. With VGON held at 1.84 V every stress row holds: 1.9465,
       1.9418 and 1.9261 V gate to drain at ff_hot, ss_hot and ss_cold
       (runs sim-hchg-vgonhigh-CORNER), so the ceiling stands and cannot
       be raised. In the CI run of 008b28f the step and draw peaks are
       met (at most 1.824 and 1.826 V), and one mismatch sample reaches
       1.848 V at 1.98 V (ff_hot sample 8, listed).
   * - RV-3
     - The kit inductor's 2.07 ohm puts the lever study's combination at
       about 1.21 dB at ss_hot on the high extraction.
     - likely miss
     - Trade with the kit subcircuit on the high extraction before the
       core is redrawn.
     - sparams at ss_hot and ss_cold with the kit inductor on the high
       extraction.
     - Later. Not run.
   * - RV-4
     - With series arms 1.4 times wider a throw change was estimated to
       move 16 to 17 pC into VNEG and 8.6 pC out of VGON, and the measured
       1.45 us recovery to scale to 1.92 us.
     - margin risk
     - Throw charge, BOOST count and C_OUT derived again from the widened
       arm; VGON's recovery a project row.
     - charge_throw and charge_core at every corner, and charge_throws at
       ss_cold and ff_hot with the widened arm's charge
       (doc/notes/throw-charge.rst); throws in the CI run with the row
       throw_change_vgon_recovery.
     - Run. The widened arm moves 12.4 to 13.3 pC into VNEG and 10.8 to
       11.7 pC out of VGON. With that charge VNEG recovers in 1.15 us at
       ss_cold and 1.55 us at ff_hot (runs sim-hchg-scaled-CORNER), so
       BOOST and C_OUT stay. Over 8 samples at ff_hot one recovers in
       2.05 us (listed as throw_recovery_mismatch). On the present core
       in the CI run of 008b28f, VNEG recovers in 1.15 to 1.45 us and
       VGON in 0.66 to 0.85 us at every corner (throws, extracted core),
       with the throws bench starting VGON 40 mV high for the shunt
       gates' charge at reset (doc/notes/throws-vgon-start.rst). The
       widened core is not drawn yet.
   * - RV-5
     - VGON's ripple reaches ANT through every on gate at about -52 dB,
       so 20 mV of sawtooth gives -85.6 dBm against the -90 dBm spur row.
     - margin risk (stretch row)
     - VGON ripple at most 7 mV, and the model reports VGON's spur beside
       VNEG's.
     - model bench in the CI run (spur_vgon_dbm, from the largest line of
       VGON's own spectrum in a gate_supply deck and the on gates'
       coupling to ANT); FFT of V(ANT) from 1 to 100 MHz in the idle bench
       with throw 1 connected at tt and ff_hot, row ant_spur_fft
       (doc/notes/ant-spur-fft.rst).
     - Run. -105.12 dBm at 1.343 MHz at tt and -105.44 dBm at 2.076 MHz at
       ff_hot, extracted core (runs sim-spur-tt, sim-spur-ff_hot), against
       -107.42 dBm from the model at tt (run sim-spur-model-tt). The line
       holds within 0.003 dB with reltol 1e-5 and vntol 1e-9 (run
       sim-spur-floor-tight-tt). The CI run of 008b28f gives the same
       lines (-105.12 and -105.43 dBm), and the model's VGON spur reads
       -111.9 to -120.7 dBm, under its VNEG spur at every corner. The
       ripple row is still missed (listed), and the 1.62 V corners are
       not run for the FFT.

6. Review of the on-gate doubler
================================

The doubler changed the architecture, so it was read against the
requirements by a reviewer who had no part in it, by hand calculation from
the kit's cards and the logs of the design runs, with no simulation. GD-4
has since been fixed and run, and GD-6 acted on. Each open finding
is listed in signoff/pending, through the row it breaks or under its own
key.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 24 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - GD-1
     - Over mismatch VGON reaches 1.843 V at 1.80 V at tt and about 1.843 V
       at 1.98 V at ff_hot with its ripple, and rises 10 to 20 mV more after
       a draw or a supply step. Holding 1.84 V needs a sigma of about 5 mV
       against about 20 mV.
     - blocks a row
     - Chop the preamplifier and comparator on alternate CLK cycles, and
       gate boost from a coarse threshold.
     - gate_supply_events over 8 samples at tt and ff_hot, printing the
       highest VGON.
     - Open. gate_supply_high_mismatch reads 1.8488 V (run sim-lead-gsw).
   * - GD-2
     - At 1.62 V and ff_hot the small doubler carries about 1.65 uA against
       2.11 uA of load (the preamplifier's tail is a resistor from VGON),
       so the run timer fires boost events in regulation. The comparator
       path lags two to five events.
     - blocks a row
     - Preamplifier tail from a fixed current, the small doubler split with
       its second half used only while VDD is below VGON, a coarse
       threshold in place of the run timer, the event fired on the
       decision edge.
     - gate_supply_events at every corner with windows of 12 us or more
       and a count of run-timer edges.
     - Open. Ripple 25.2 to 54.7 mV over 30 us (runs
       sim-lead-ev30-CORNER), 10.8 to 16.9 mV in the earlier 3 us
       windows (runs sim-gs-LEV-CORNER).
   * - GD-3
     - Start-up must move 110 to 160 pC on 8 to 15 uA, about 11 to 20 us.
       START does not preset the run timer, and at ss_cold the boost top
       plate charges to only about 1.42 V.
     - blocks a row
     - A start-up doubler of about 2 pF a side stopped by a coarse
       threshold, the run timer preset by START, a 4 x 4 um boost
       capacitor.
     - gate_supply_startup at every corner with the level-shifter load.
     - Open. 11.6 to 21.6 us (runs sim-gs-LSU-CORNER).
   * - GD-4
     - After a supply dropout the start detector's internal node keeps
       about 1 V, so START may not assert on re-power and VGON can stay
       near 0.85 V at ss_cold.
     - likely miss
     - A diode from that node to VDD.
     - A start-up variant with VDD off for 20 us and VGON emptied, at
       ss_cold and tt.
     - Run, fixed. Before the fix START never asserted at ss_cold or tt.
       VGON read 1.004 V 29 to 37 us after re-power at ss_cold and took
       20.0 us at tt (runs sim-rst-before-CORNER, schematic). With a diode-connected
       nfet_01v8_lvt 0.42/1 um from sdx to VDD it reads 1.808 V at
       ss_cold and 1.800 to 1.820 V at every corner (runs
       sim-rst-after-CORNER, row gate_supply_restart_level). The restart
       takes 8.1 to 28.9 us, as the cold start (listed under
       gate_supply_restart_time).
   * - GD-5
     - The analog branches alone take 3.9 uA at tt, which leaves about
       61 fF of switched capacitance for all the logic. The estimate is
       5.6 to 6.0 uA against 5 uA.
     - blocks a row
     - Preamplifier tail from VDD through a current source, the idle boost
       toggle's clock gated, no run-timer RC.
     - gate_supply at tt with the current of each branch.
     - Open. 6.09 uA (run sim-lead-gsw).
   * - GD-6
     - The ripple and level windows were shorter than the run timer, so
       they could not show that it stays off.
     - margin risk
     - Windows of two run-timer periods and a count of its edges.
     - gate_supply and gate_supply_events at ss_cold and tt.
     - Run for the ripple, in part for the level. The ripple is read over
       30 us at each supply with the timer's edges counted (runs
       sim-lead-ev30-CORNER, at every corner): the timer fires at ss_hot
       and ff_hot, and the ripple is 25.2 to 54.7 mV. The level window is
       8 us (run sim-lead-gsw).
   * - GD-7
     - At ss_cold the clamp sits only 41 mV above the doubler's level at
       10 uA, under 3 sigma of the two paths' relative offset, and no
       mismatch run was made there. A fight would draw about 23 uA.
     - margin risk
     - At least 4 sigma of separation at ss_cold.
     - gate_supply at ss_cold over 8 samples, with the clamp current.
     - Run, open. Over 8 samples at ss_cold and 1.80 V the clamp takes
       0.05 to 2.25 uA, and the block 2.9 to 8.7 uA (run
       sim-lead-gd7-ss_cold, schematic). No sample fights in full, but the
       clamp conducts in one. The 16 samples at tt and ff_hot show 0.04 to
       0.22 uA.
   * - GD-8
     - Junctions forward biased in normal operation at the pA level: the
       level shifters' output PMOS sources 0.16 to 0.22 V above their VDD
       well at 1.62 V, a dead zone of the doubler's well selectors at
       1.98 V, and a top plate that dips to -0.11 V for a few ns.
     - cosmetic
     - Wells on the highest of VDD, VGON and the top plate.
     - An operating point and one doubler cycle printing every junction's
       bias.
     - Open (gate_supply_junctions).
   * - GD-9
     - The 5 V switch widths fall between the kit's size bins, and two
       comments give stale levels.
     - cosmetic
     - Binned widths, comments mended.
     - None.
     - Open (gate_supply_bins).
