# Time a routed block at one corner with OpenSTA, on the parasitics that
# OpenRCX extracted from the routed layout.
# Expects $liberty $verilog $top $spef (set by zaffre.flow.block).
# The blocks are combinational: a virtual clock frames input and output delays.
read_liberty $liberty
read_verilog $verilog
link_design $top
read_spef $spef

create_clock -name vclk -period 20
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]

report_checks -path_delay max -fields {slew cap input_pins} -digits 4
# every pin inside the Liberty's slew and capacitance limits (each violator
# is printed with "VIOLATED")
puts "ZR_LIMITS_BEGIN"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "ZR_LIMITS_END"
# arrival of the slowest output: the block's worst delay
puts "ZR_WORST_ARRIVAL [format %.4f [expr {20 - [sta::worst_slack -max]}]]"
