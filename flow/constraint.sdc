# ------------------------------------------------------------------------------
# constraint.sdc    clock, derate and port constraints of the sequencer
# ------------------------------------------------------------------------------

current_design sequencer

set clk_period 250

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set asynchronous [get_ports {rst_n enable hold supply_ok ref_read}]
set clocked      [get_ports {trim_write trim[*]}]
set outputs      [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

# These inputs are asynchronous to clk (resets and synchronised levels), so
# they get a delay bound from the port instead of a clocked budget, and no hold.
set_max_delay 25 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# The trim write comes from the firmware's side of the same clock, settled
# within 50 ns of the edge, as the outputs are.
set_input_delay -max 50 -clock clk $clocked
set_input_delay -min 0  -clock clk $clocked

# The switches of the channel must see every output settled within 50 ns of
# the edge.
set_output_delay -max [expr {$clk_period - 50}] -clock clk $outputs
set_output_delay -min 0                         -clock clk $outputs
