# Slew and load limits of a library in OpenSTA (sta -no_init -no_splash -exit)
#
# UMSEL_LIBERTY names the library. A 4 ns input slew and a 1 pF load lie past
# every table, so each pin they reach must be reported against its limit.

set here [file dirname [file normalize [info script]]]
set netlist [file join $here design_rules.v]
if {[info exists ::env(UMSEL_STA_NETLIST)]} {
    set netlist $::env(UMSEL_STA_NETLIST)
}

read_liberty $::env(UMSEL_LIBERTY)
read_verilog $netlist
link_design design_rules

create_clock -name clk -period 5.0 [get_ports clk]
set_input_delay 0 -clock clk [get_ports {a rst_b}]
set_output_delay 0 -clock clk [get_ports {y q}]
set_input_transition 4.0 [all_inputs]
set_load 1.0 [all_outputs]

report_check_types -max_slew -max_capacitance -violators -verbose -digits 4
