# ----------------------------------------------------------------------------
# extract_core.tcl    RC extraction of the drawn core, flat
# ----------------------------------------------------------------------------
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#     layout/extract_core.tcl
#
# Writes build/layout/extract/sw_core_c.spice and sw_core_rc.spice, one device
# per finger, which layout/merge_fingers.py reduces for the whole-circuit
# benches.

set root [file dirname [file dirname [file normalize [info script]]]]
set out  $root/build/layout/extract
file mkdir $out
cd $out

crashbackups stop
drc off

# ----------------------------------------------------------------------------
# Flatten
# ----------------------------------------------------------------------------

gds read $root/build/layout/sw_core.gds
load sw_core
select top cell
flatten sw_core_rc
load sw_core_rc
select top cell
expand

# ----------------------------------------------------------------------------
# Capacitance
# ----------------------------------------------------------------------------

# The resistance extraction below lumps each piece's capacitance to the
# substrate and loses the coupling between nets, so the capacitors are
# taken from this pass.
extract do local
extract do aliases
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
port makeall
extract no resistance
extract all
ext2spice -o sw_core_c.spice

# ----------------------------------------------------------------------------
# Resistance
# ----------------------------------------------------------------------------

# No threshold, so that the finger contacts and the straps reach the merge
# as drawn
extresist simplify off
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o sw_core_rc.spice

quit -noprompt
