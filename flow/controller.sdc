# CLOCK
create_clock -name clk -period 200 [get_ports clk]
# The flow's hook after the tree and the timing scripts set clock_tree_built before they read this file.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# INPUTS
# The comparators decide at the end of phase 1 (falling CLK) within 10 ns and hold the decision until
# phase 1 starts again and clears them, at least the 3 ns non-overlap after the rising edge.
set_input_delay -clock clk -clock_fall -max 10 [get_ports {thermo[*]}]
set_input_delay -clock clk -min 3 -add_delay [get_ports {thermo[*]}]
# RST_N is released by an SoC register on the rising edge, with 20 ns for its wiring.
set_input_delay -clock clk -max 20 [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]

# OUTPUTS
# RSTI, PRESET and INTEN act from phase 2, so they settle 20 ns ahead of the falling edge for the buffers and gates they drive.
set_output_delay -clock clk -clock_fall -max 20 [get_ports {rsti preset inten}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {rsti preset inten}]
# CHOP switches the OTA at the start of phase 1, which then needs the rest of the phase to recover, so it settles within 10 ns.
set_output_delay -clock clk -clock_fall -max 90 [get_ports chop]
set_output_delay -clock clk -clock_fall -min 0 [get_ports chop]
# The SoC registers CODE and EOC at the next rising edge and keeps half the cycle for its wiring and setup.
set_output_delay -clock clk -max 100 [get_ports {code[*] eoc}]
set_output_delay -clock clk -min 0 [get_ports {code[*] eoc}]
