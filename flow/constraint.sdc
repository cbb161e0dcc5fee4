# ============================================================================
# constraint.sdc    Timing constraints of the trim logic
# ============================================================================

set period    50.0
set port_pct  0.2

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]
set inputs [all_inputs -no_clocks]

# ----------------------------------------------------------------------------
# Port environment
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 [all_outputs]
set_max_fanout 16 [current_design]

# Every port meets neighbouring analog blocks clocked from the same pin, with
# little logic of their own. A plain 20% of the period on each side still
# leaves 30 ns for the core, and the minimum of zero keeps each input hold
# check at the clock edge itself.
set port_delay [expr {$period * $port_pct}]
set_input_delay  -clock clk -max $port_delay $inputs
set_input_delay  -clock clk -min 0.0         $inputs
set_output_delay -clock clk -max $port_delay [all_outputs]
set_output_delay -clock clk -min 0.0         [all_outputs]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
