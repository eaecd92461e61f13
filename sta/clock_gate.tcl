# OpenSTA run of a clock through sg13g2_slgcp_1 to a register (sta -no_init -no_splash -exit)

set here [file dirname [file normalize [info script]]]
set gate_cell sg13g2_slgcp_1
set top clock_gate
set period 5.0
set gate_pins {CLK clock_gate_clock_pin GATE clock_gate_enable_pin SCE clock_gate_test_pin GCLK clock_gate_out_pin}
set checked_pins {GATE SCE}

# verdict and guarded steps
set check_name "clock gate STA"
source [file join [file dirname [file normalize [info script]]] verdict.tcl]

proc names {objects} {
    set result {}
    foreach object $objects {
        lappend result [get_full_name $object]
    }
    return $result
}

# Path ends live only until the next search or report, so their facts are
# copied out at once.
proc end_facts {ends} {
    set result {}
    foreach end $ends {
        set facts [dict create pin [get_full_name [$end pin]] constrained 0 role "" slack 0 \
                       data {} capture {}]
        if {[$end is_check] && ![$end is_unconstrained]} {
            dict set facts constrained 1
            dict set facts role [$end check_role]
            dict set facts slack [sta::time_sta_ui [$end slack]]
            dict set facts data [names [[$end path] pins]]
            set capture [$end target_clk_path]
            if {$capture ne ""} {
                dict set facts capture [names [$capture pins]]
            }
        }
        lappend result $facts
    }
    return $result
}

# Liberty text of the gate cell

# OpenSTA keeps the clock_gate_*_pin flags to itself (no property, no report),
# so they are read from the Liberty text.
proc group_body {text kind name} {
    set pattern [format {\m%s\s*\(\s*"?%s"?\s*\)\s*\{} $kind $name]
    if {![regexp -indices -- $pattern $text match]} {
        return -code error "no $kind $name"
    }
    set start [expr {[lindex $match 1] + 1}]
    set depth 1
    set length [string length $text]
    for {set index $start} {$index < $length} {incr index} {
        switch -- [string index $text $index] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [string range $text $start [expr {$index - 1}]]
                }
            }
        }
    }
    return -code error "$kind $name is not closed"
}

proc own_attributes {body} {
    while {[regsub -all {\{[^{}]*\}} $body ";" body]} {}
    return $body
}

proc has_attribute {attributes name value} {
    return [regexp [format {(^|[;\s])%s\s*:\s*"?%s"?\s*;} $name $value] $attributes]
}

proc check_gate_cell {path} {
    global gate_cell gate_pins
    if {[catch {set file [open $path]; set text [read $file]; close $file} error]} {
        fail "$path: $error"
        return
    }
    regsub -all {/\*.*?\*/} $text " " text

    if {[catch {group_body $text cell $gate_cell} cell]} {
        fail "$path: $cell"
        return
    }
    if {![has_attribute [own_attributes $cell] clock_gating_integrated_cell latch_posedge_precontrol]} {
        fail "$gate_cell: no clock_gating_integrated_cell : \"latch_posedge_precontrol\""
    }
    foreach {pin flag} $gate_pins {
        if {[catch {group_body $cell pin $pin} body]} {
            fail "$gate_cell: $body"
        } elseif {![has_attribute [own_attributes $body] $flag true]} {
            fail "$gate_cell: pin $pin has no $flag : true"
        }
    }
}

# library and netlist

if {![info exists env(UMSEL_LIBERTY)]} {
    fail "UMSEL_LIBERTY names no library"
    verdict
}
set liberty $env(UMSEL_LIBERTY)
if {![file isfile $liberty]} {
    fail "library $liberty not found"
    verdict
}
set netlist [file join $here clock_gate.v]
if {[info exists env(UMSEL_STA_NETLIST)]} {
    set netlist $env(UMSEL_STA_NETLIST)
}

guarded "library $liberty" { read_liberty $liberty }
check_gate_cell $liberty
guarded "netlist $netlist" {
    read_verilog $netlist
    link_design $top
}

# constraints

# Inputs switch in 50 ps and the output drives 5 fF, both inside every table
# grid, so no lookup extrapolates.
guarded "constraints" {
    create_clock -name clk -period $period [get_ports clk]
    set_propagated_clock [all_clocks]
    set data_inputs [delete_from_list [all_inputs] [get_ports clk]]
    set_input_delay 0.5 -clock clk $data_inputs
    set_input_transition 0.05 [all_inputs]
    set_output_delay 0.5 -clock clk [all_outputs]
    set_load 0.005 [all_outputs]
}

set gates [names [guarded "gate instances" { get_cells -filter "ref_name == $gate_cell" }]]
if {[llength $gates] == 0} {
    fail "no $gate_cell in $top"
}
set summary {}

# clock-gating checks

foreach gate $gates {
    foreach port $checked_pins {
        set pin $gate/$port
        foreach {min_max role} {max setup min hold} {
            set ends [guarded "clock-gating $role check on $pin" {
                report_checks -to [get_pins $pin] -path_delay $min_max -unconstrained \
                    -format full_clock_expanded -digits 4
                end_facts [find_timing_paths -to [get_pins $pin] -path_delay $min_max -unconstrained]
            }]
            if {[llength $ends] == 0} {
                fail "no clock-gating $role check on $pin"
                continue
            }
            set end [lindex $ends 0]
            if {![dict get $end constrained]} {
                fail "clock-gating $role check on $pin is unconstrained"
            } elseif {[dict get $end role] ne $role} {
                fail "$pin ends a [dict get $end role] check, not $role"
            } else {
                # OpenSTA names the endpoint after clock_gating_integrated_cell.
                if {![string match "*clock gating-check end-point*" $captured]} {
                    fail "OpenSTA does not time $pin as a clock-gating check"
                }
                set slack [dict get $end slack]
                lappend summary [list "clock-gating $role" $pin $slack]
                if {$slack < 0} {
                    fail "clock-gating $role check on $pin violated, slack [format %.4f $slack] ns"
                }
            }
        }
    }
}

# register path through the gated clock

set register_clocks [guarded "register clock pins" { names [all_registers -clock_pins] }]
foreach gate $gates {
    set gated_clock $gate/GCLK
    foreach {min_max role} {max setup min hold} {
        set ends [guarded "register $role paths" {
            end_facts [find_timing_paths -to [all_registers -data_pins] -path_delay $min_max \
                           -group_path_count 1000 -endpoint_path_count 1]
        }]
        set found 0
        foreach end $ends {
            if {![dict get $end constrained] || [lsearch -exact [dict get $end capture] $gated_clock] < 0} {
                continue
            }
            set launched 0
            foreach pin [dict get $end data] {
                if {[lsearch -exact $register_clocks $pin] >= 0} {
                    set launched 1
                }
            }
            if {!$launched} {
                continue
            }
            set found 1
            set endpoint [dict get $end pin]
            set slack [dict get $end slack]
            guarded "register $role path to $endpoint through $gated_clock" {
                report_checks -to [get_pins $endpoint] -path_delay $min_max -format full_clock_expanded -digits 4
            }
            lappend summary [list "register $role" "$endpoint via $gated_clock" $slack]
            if {$slack < 0} {
                fail "register $role path to $endpoint violated, slack [format %.4f $slack] ns"
            }
        }
        if {!$found} {
            fail "no register-to-register $role path captured through $gated_clock"
        }
    }
}

# summary

puts "== summary"
foreach row $summary {
    lassign $row check where slack
    puts [format "%-20s %-32s slack %9.4f ns" $check $where $slack]
}
verdict
