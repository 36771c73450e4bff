# Times a design mapped on one of our libraries: sta -no_init -no_splash -exit sta/counter.tcl, with the
# environment's ODRING_LIBERTY, ODRING_NETLIST, ODRING_TOP, ODRING_CLOCK_RAMP (ns, the path benches' clock ramp),
# ODRING_INPUT_RAMP (ns, the reset's and data inputs' transition), ODRING_LOAD (pF on each output),
# ODRING_REPORT (the path reports to write), and ODRING_SDF_OUT to write SDF or ODRING_SDF_IN to read it back.
#
# The clock is propagated and its port gets the ramp as its input transition, because on an ideal clock
# OpenSTA takes the register clock pins' slew from set_clock_transition and checks no slew or load limit on
# them (design review, third round T2 and fourth round U2). The script ends with exit 1 on any unconstrained
# endpoint or other check_setup finding, and on any max_transition or max_capacitance violation, the clock pins'
# own among them.

proc odring_fail {what text} {
    puts "ODRING FAIL $what"
    puts $text
    exit 1
}

# a report's text; a command that fails ends the script (with_output_to_variable would hide the error)
proc odring_capture {body} {
    sta::redirect_string_begin
    set failed [catch {uplevel 1 $body} message]
    set text [sta::redirect_string_end]
    if {$failed} {
        odring_fail "command" $message
    }
    return $text
}

read_liberty $::env(ODRING_LIBERTY)
read_verilog $::env(ODRING_NETLIST)
link_design $::env(ODRING_TOP)
if {[info exists ::env(ODRING_SDF_IN)]} {
    read_sdf $::env(ODRING_SDF_IN)
}

set clock_port [get_ports clk]
create_clock -name clk -period 20 $clock_port
set_propagated_clock [all_clocks]
set_input_transition $::env(ODRING_CLOCK_RAMP) $clock_port
set inputs [all_inputs -no_clocks]
set_input_transition $::env(ODRING_INPUT_RAMP) $inputs
set_input_delay 0 -clock clk $inputs
set_load $::env(ODRING_LOAD) [all_outputs]
set_output_delay 0 -clock clk [all_outputs]

set setup [odring_capture {check_setup -verbose -unconstrained_endpoints -loops -generated_clocks}]
if {[string trim $setup] ne ""} {
    odring_fail "check_setup" $setup
}
set limits [odring_capture {report_check_types -max_slew -max_capacitance -max_fanout -violators}]
if {[string trim $limits] ne ""} {
    odring_fail "limits" $limits
}

set fields {fanout cap slew input_pins}
set report [open $::env(ODRING_REPORT) w]
foreach {name kind from to} [list \
        longest max [all_registers -clock_pins] [all_registers -data_pins] \
        shortest min [all_registers -clock_pins] [all_registers -data_pins] \
        output max [all_registers -clock_pins] [all_outputs]] {
    set text [odring_capture {report_checks -path_delay $kind -from $from -to $to -fields $fields -digits 5}]
    if {[string trim $text] eq "" || [string match "*No paths found*" $text]} {
        odring_fail "no $name path" $text
    }
    puts $report "ODRING PATH $name"
    puts $report $text
}
close $report

if {[info exists ::env(ODRING_SDF_OUT)]} {
    write_sdf -digits 5 -no_timestamp $::env(ODRING_SDF_OUT)
}
