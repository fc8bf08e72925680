# ----------------------------------------------------------------------------
# constraint.sdc    Throw sequencer timing at the 10 MHz bench clock
# ----------------------------------------------------------------------------

current_design throw_sequencer

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set period      100.0
set io_delay    [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# THROW_EN, SEL and RST_N come from a synchroniser on CLK, so they are timed
# as ordinary inputs with no exception. The minimum delays of zero leave
# hold to the flow's repair.
set inputs [all_inputs -no_clocks]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay  -clock clk -max $io_delay $inputs
set_input_delay  -clock clk -min 0.0       $inputs

# Each output drives a level shifter's input inverter.
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max $io_delay [all_outputs]
set_output_delay -clock clk -min 0.0       [all_outputs]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
