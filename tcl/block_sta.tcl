# Time the block from one Liberty corner with OpenSTA.
# Expects $liberty $verilog $top (set by zaffre.flow.block).
# The block has no clock: a virtual one frames input and output delays.
read_liberty $liberty
read_verilog $verilog
link_design $top

create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]

# every cell and pin must be known to the Liberty: unlinked cells are errors
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -digits 4
report_check_types -max_slew -max_capacitance -violators
puts "ZR_WORST_SLACK [format %.4f [sta::worst_slack -max]]"
puts "ZR_WORST_HOLD_SLACK [format %.4f [sta::worst_slack -min]]"
