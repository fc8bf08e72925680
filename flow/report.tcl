# ----------------------------------------------------------------------------
# report.tcl    Routed sequencer at one library corner
# ----------------------------------------------------------------------------

# One corner's Liberty and one RC rule set in this session, so that no
# figure mixes the corners.
foreach name {REPORT_LIB REPORT_RCX REPORT_ODB REPORT_SDC REPORT_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "report.tcl needs $name"
    }
}

set out $::env(REPORT_OUT)
file mkdir [file dirname $out]
file delete -force $out

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

read_liberty $::env(REPORT_LIB)
read_db      $::env(REPORT_ODB)
read_sdc     $::env(REPORT_SDC)
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Parasitics
# ----------------------------------------------------------------------------

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(REPORT_RCX)
set spef [file rootname $out].spef
write_spef $spef
read_spef  $spef

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold  [sta::time_sta_ui [sta::worst_slack_cmd min]]
foreach slack [list $setup $hold] {
    if {abs($slack) > 1e6} {
        error "no constrained path: worst slack $slack"
    }
}

set antennas [check_antennas]
set unrouted [expr {[design_is_routed] ? 0 : 1}]

set stream [open $out w]
puts $stream [format "setup_ns %.4f" $setup]
puts $stream [format "hold_ns %.4f" $hold]
puts $stream "antenna_nets $antennas"
puts $stream "unrouted $unrouted"
close $stream
