Clean-clone CI after the well clamp and well sizes
==================================================

1. Planted fault that no longer applied
---------------------------------------

The first clean-clone CI run after the well clamp was merged (commit
99f79ad) stopped in the sw_core sign-off with the fault series_half_width
unapplied: its patch still held the series arm line of layout/sw_core.tcl
without the new clamp entry, so patch exited with 1 and signoff counted the
fault as failed. The patch was rewritten against the present arm line
(1151c7d), LVS was run on a patched copy and still matched, and the next
CI run caught the fault at 1.53 to 1.87 dB at every corner.

2. Off-arm body drift read as a missing unit prefix
---------------------------------------------------

With the drawn well sizes in sw_wells the off-arm body drift at ss_cold
fell to 3.87 mV per 100 ns against a bound of 150 mV (compression, extracted
core, run dw_compression_ss_cold). signoff took a figure that far under its
bound for one printed without its unit prefix and reported the row as not
measured. The figure is printed in mV by the bench, so the compression
bench now lists drift_off_body_mv in as_printed, and the bound is unchanged.

3. Clamp loop rows without a reason
-----------------------------------

The first clean-clone CI run with the referenced on-gate clamp (commit
d4ab5e3) ended its spec check in an error for gate_supply_phase_margin and
gate_supply_unity_gain: the loop bench holds VDD at 1.88 and 1.98 V and
never uses the corner's supply, and signoff asks such a row to say why.
`signoff sim` had judged both rows without complaint. The rows now give
the reason (531ed10), and the next clean-clone CI run judged them met at
every corner, with 52.8 to 57.4 degrees and 0.18 to 0.28 MHz.

4. VGON recovery at the first connection
----------------------------------------

The first clean-clone CI run with the doubler supply (commit e195939)
failed its spec check on the new row throw_change_vgon_recovery at ss_hot,
2.58 us against 2 us. The row had been run by hand at tt only, where it
read 0.75 us. At ss_hot the first connection after reset (throw 1)
drooped VGON by only 7.6 mV, yet VGON stayed more than 2% from its mean
before the change until near the next change, so it moved above that
level rather than below. The three later changes recovered in 0.65 us.
The throws bench saves no VGON waveform in CI, and the cause was not
traced. The row is listed open in signoff/pending, the run was stopped
during its fault checks, and a second clean-clone run was started on
commit 3714d96.
