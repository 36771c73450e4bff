# A test input: the counter's path that rises through nor2_1 _10_ into xor2_1 _12_'s B, which OpenSTA does not
# report as the longest at the nominal point. The setting is sta/counter.tcl's; ODRING_LIBERTY, ODRING_NETLIST and
# ODRING_REPORT come from the environment.
read_liberty $::env(ODRING_LIBERTY)
read_verilog $::env(ODRING_NETLIST)
link_design counter
create_clock -name clk -period 20 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition 0.15 [get_ports clk]
set_input_transition 0.15 [all_inputs -no_clocks]
set_input_delay 0 -clock clk [all_inputs -no_clocks]
set_load 0.005 [all_outputs]
set_output_delay 0 -clock clk [all_outputs]
set report [open $::env(ODRING_REPORT) w]
puts $report "ODRING PATH nor_rise"
sta::redirect_string_begin
report_checks -path_delay max -from [get_pins _14_/CLK] -rise_through [get_pins _14_/Q] \
    -fall_through [get_pins _09_/Y] -rise_through [get_pins _10_/Y] -rise_through [get_pins _12_/X] \
    -fields {fanout cap slew input_pins} -digits 5
puts $report [sta::redirect_string_end]
close $report
