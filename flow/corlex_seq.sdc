# CLOCK
create_clock -name clk -period 200 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Propagated once the tree is built, in the hook after clock tree synthesis and in the bench.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# The 5% derate is set in derate.tcl, which the flow and the bench read after this file.

# PORT ENVIRONMENT
# The comparator output reaches the block through one small cell.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {cmp rst_n}]
set_load 0.02 [all_outputs]  ;# level buffer input and its wire, pF

# ASYNCHRONOUS INPUTS
# cmp and rst_n have no phase relation to clk and each meets a two-flop
# synchroniser, so they get no hold check. The input delay only anchors the
# bound, which keeps the wire and gate ahead of the first flop under 5 ns and
# so adds at most 0.025 LSB to the comparator's delay.
set_input_delay 0 -clock clk [get_ports {cmp rst_n}]
set_max_delay 5 -ignore_clock_latency -from [get_ports {cmp rst_n}]
set_false_path -hold -from [get_ports {cmp rst_n}]

# OUTPUTS
# Every output leaves through a level buffer, and the controls go on to analog
# switches. Switch pairs that must not overlap move half a clock apart, so each
# output must settle within 100 ns of its launching edge less 20 ns for the
# level buffer and the switch gate at the slow corner. Outputs leave on both
# edges, so both edges capture, which gives every output the same 80 ns.
set_output_delay -max 20 -clock clk [all_outputs]
set_output_delay -max 20 -clock clk -clock_fall -add_delay [all_outputs]
set_output_delay -min 0 -clock clk -add_delay [all_outputs]
set_output_delay -min 0 -clock clk -clock_fall -add_delay [all_outputs]
