# cupchop controller timing
current_design cupchop_ctrl

# The platform reads the synthesis target of yosys-abc from this line, so keep its name.
set clk_period 125.0
set io_delay [expr 0.2 * $clk_period]

create_clock -name clk -period $clk_period [get_ports clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

set_output_delay -clock clk $io_delay [all_outputs]

# Enable
# en is asynchronous. It gates the clock and resets the two-flop release synchroniser, which
# retimes its release to clk, so every path from en is cut. That includes the gating check on
# the clock AND, because a runt pulse there can only reach the first synchroniser flop.
set_false_path -from [get_ports en]

# Comparator
# The comparator resolves cmp after cmp_clk rises, its SR latch holds the decision until the
# next conversion, and the SAR reads it two clk edges after the edge that raised cmp_clk. We
# give the comparator a full cycle to resolve, time the read as a two-cycle path and keep the
# hold check at the launching edge.
set_input_delay -clock clk -max $clk_period [get_ports cmp]
set_input_delay -clock clk -min 0 [get_ports cmp]
set_multicycle_path -setup 2 -from [get_ports cmp]
set_multicycle_path -hold 1 -from [get_ports cmp]
