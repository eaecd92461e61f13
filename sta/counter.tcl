# OpenSTA run of the mapped counter (sta -no_init -no_splash -exit)
#
# UMSEL_LIBERTY names the library and UMSEL_NETLIST the counter that
# synth/map.tcl mapped onto it.

set top counter
set period 5.0

# verdict and guarded steps
set check_name "counter STA"
source [file join [file dirname [file normalize [info script]]] verdict.tcl]

proc names {objects} {
    set result {}
    foreach object $objects {
        lappend result [get_full_name $object]
    }
    return $result
}

# Path ends live only until the next search or report, so their facts are
# copied out at once. A path launched by a register holds that register's
# clock pin among its pins.
proc end_facts {ends clock_pins} {
    set result {}
    foreach end $ends {
        set facts [dict create pin [get_full_name [$end pin]] constrained 0 role "" slack 0 start ""]
        if {[$end is_check] && ![$end is_unconstrained]} {
            dict set facts constrained 1
            dict set facts role [$end check_role]
            dict set facts slack [sta::time_sta_ui [$end slack]]
            foreach pin [names [[$end path] pins]] {
                if {[lsearch -exact $clock_pins $pin] >= 0} {
                    dict set facts start $pin
                }
            }
        }
        lappend result $facts
    }
    return $result
}

# library and netlist

foreach {name what} {UMSEL_LIBERTY library UMSEL_NETLIST netlist} {
    if {![info exists env($name)]} {
        fail "$name names no $what"
        verdict
    }
    if {![file isfile $env($name)]} {
        fail "$what $env($name) not found"
        verdict
    }
}
set liberty $env(UMSEL_LIBERTY)
set netlist $env(UMSEL_NETLIST)

guarded "library $liberty" { read_liberty $liberty }
guarded "netlist $netlist" {
    read_verilog $netlist
    link_design $top
}

# constraints

# Inputs switch in 50 ps and the outputs drive 5 fF, both inside every table
# grid, so no lookup extrapolates. The input and output delays make the ports
# ends of constrained paths, so that check_setup finds no unconstrained
# endpoint.
guarded "constraints" {
    create_clock -name clk -period $period [get_ports clk]
    set data_inputs [delete_from_list [all_inputs] [get_ports clk]]
    set_input_transition 0.05 [all_inputs]
    set_input_delay 0.5 -clock clk $data_inputs
    set_output_delay 0.5 -clock clk [all_outputs]
    set_load 0.005 [all_outputs]
}

# check_setup warns of unconstrained endpoints, inputs without a delay,
# outputs without one, unclocked registers and loops.
guarded "check_setup" { check_setup -verbose }

set registers [guarded "registers" { names [all_registers -cells] }]
if {[llength $registers] == 0} {
    fail "no register in $top"
    verdict
}

# reports

foreach min_max {max min} {
    guarded "report_checks -path_delay $min_max" {
        report_checks -path_delay $min_max -format full_clock_expanded -digits 4
    }
}
guarded "report_check_types" { report_check_types -max_delay -min_delay -max_slew -max_capacitance }
foreach {kind count} [list "max slew" [sta::max_slew_violation_count] \
                          "max capacitance" [sta::max_capacitance_violation_count]] {
    if {$count > 0} {
        fail "$count $kind violations"
    }
}

# register-to-register paths

set summary {}
set clock_pins [guarded "register clock pins" { names [all_registers -clock_pins] }]
# A register pin with no setup or hold check is no data pin.
set data_pins [guarded "register data pins" { all_registers -data_pins }]
foreach {min_max role} {max setup min hold} {
    if {[llength $data_pins] == 0} {
        fail "no register-to-register $role path: no register has a data pin with a check"
        continue
    }
    set ends [guarded "register $role paths" {
        end_facts [find_timing_paths -from [all_registers -clock_pins] -to $data_pins \
                       -path_delay $min_max -group_path_count 1000 -endpoint_path_count 1] $clock_pins
    }]
    set worst ""
    foreach end $ends {
        if {![dict get $end constrained] || [dict get $end role] ne $role || [dict get $end start] eq ""} {
            continue
        }
        if {$worst eq "" || [dict get $end slack] < [dict get $worst slack]} {
            set worst $end
        }
    }
    if {$worst eq ""} {
        fail "no register-to-register $role path"
        continue
    }
    set endpoint [dict get $worst pin]
    set slack [dict get $worst slack]
    lappend summary [list "register $role" "[dict get $worst start] to $endpoint" $slack]
    if {$slack < 0} {
        fail "register $role path to $endpoint violated, slack [format %.4f $slack] ns"
    }
}

# summary

puts "== summary"
foreach row $summary {
    lassign $row check where slack
    puts [format "%-16s %-32s slack %9.4f ns" $check $where $slack]
}
verdict
