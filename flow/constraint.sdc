# nerpipe logic constraints

set clk_period 100.0

# Clock. clk is the logic's own clock port, which clockgen's clk_logic drives, rising 3.3 to 5.5 ns
# after each rising edge of the converter's clk pin.
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Set B's latch is read on falling edges and set A's on rising edges. Each latch settles within
# 15 ns of the opposite edge, when its early phase edge closes it, and changes no earlier than 1 ns after it.
set_input_delay -clock clk -max 15.0 [get_ports {dec_b_hi dec_b_lo}]
set_input_delay -clock clk -min 1.0 [get_ports {dec_b_hi dec_b_lo}]
set_input_delay -clock clk -clock_fall -max 15.0 [get_ports {dec_a_hi dec_a_lo}]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports {dec_a_hi dec_a_lo}]

# The release of rst_n is timed as an input of the rising edge, so recovery and removal are checked
# on the registers of both edges. The controller must release it 1 to 15 ns after a rising edge of
# clk_logic, not of the converter's clk pin.
set_input_delay -clock clk -max 15.0 [get_ports rst_n]
set_input_delay -clock clk -min 1.0 [get_ports rst_n]

# clockgen gates the phases with these controls. Each must settle within 5 ns of its own edge,
# ahead of the earliest phase edge at 6 ns, so the output delay is the rest of the period.
set_output_delay -clock clk -max [expr {$clk_period - 5.0}] [get_ports {sample last}]
set_output_delay -clock clk -min 0.0 [get_ports {sample last}]
set_output_delay -clock clk -clock_fall -max [expr {$clk_period - 5.0}] [get_ports {hold clear}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {hold clear}]

# The column readout takes code and valid on the next rising edge, half a period after they settle.
set_output_delay -clock clk -max [expr {$clk_period / 2.0}] [get_ports {code[*] valid}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] valid}]
