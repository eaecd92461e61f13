# Paths into the registers of a netlist and a SPICE deck of each (sta -no_init -no_splash -exit)
#
# UMSEL_LIBERTY names the library, UMSEL_NETLIST and UMSEL_TOP the design,
# UMSEL_PATHS_OUT the folder for the path list and decks, UMSEL_PATHS_SUBCKT
# and UMSEL_PATHS_MODEL the files that write_path_spice reads.

# The period sets only how long each path deck runs, and at 2 ns every
# arrival lands inside the clock's high phase.
set period 2.0
# Neither value lies on an index of the library, so every lookup on the
# first stage interpolates.
set transition 0.1
set port_load 0.005
set digits 5

# verdict and guarded steps
set check_name "paths STA"
source [file join [file dirname [file normalize [info script]]] verdict.tcl]

proc names {objects} {
    set result {}
    foreach object $objects {
        lappend result [get_full_name $object]
    }
    return $result
}

proc instance_of {pin} {
    return [string range $pin 0 [expr {[string last / $pin] - 1}]]
}

proc port_of {pin} {
    return [string range $pin [expr {[string last / $pin] + 1}] end]
}

# report text

# A report of report_checks -format full_clock_expanded -fields {cap slew input_pin}
# split into the rows of the data path and of the capture clock path. Every
# line must be one that we know, so that a changed report format stops the
# run instead of losing a stage.
proc read_report {text} {
    set number {-?[0-9]+\.[0-9]+}
    set section data
    set rows [dict create data {} capture {}]
    set clock_edge [dict create data "" capture ""]
    set arrival ""
    foreach line [split $text "\n"] {
        set line [string trimright $line]
        if {$line eq "" || [regexp {^-+$} $line]
            || [regexp {^(Startpoint|Endpoint|Path Group|Path Type): } $line]
            || [regexp {^\s*Cap\s+Slew\s+Delay\s+Time\s+Description$} $line]} {
            continue
        }
        if {[regexp "^\\s*(?:$number\\s+)*($number)\\s+clock \\S+ \\((rise|fall) edge\\)$" $line -> time]} {
            if {$section ne "done"} {
                dict set clock_edge $section $time
            }
            continue
        }
        if {[regexp "^\\s*(?:$number\\s+)*($number)\\s+data arrival time$" $line -> time]} {
            if {$section eq "data"} {
                set arrival $time
                set section capture
            }
            continue
        }
        if {[regexp "^\\s*(?:$number\\s+)*$number\\s+(\\^|v) input external delay$" $line]} {
            continue
        }
        if {[regexp "^\\s*(?:$number\\s+)*$number\\s+data required time$" $line]} {
            set section done
            continue
        }
        if {[regexp "^\\s*(?:$number\\s+)*$number\\s+(clock source latency|clock network delay \\((propagated|ideal)\\)|clock reconvergence pessimism|library (setup|hold) time)$" $line]} {
            continue
        }
        if {[regexp "^\\s*$number\\s+slack \\((MET|VIOLATED)\\)$" $line]} {
            continue
        }
        if {[regexp "^\\s*((?:$number\\s+)+)(\\^|v) (\\S+) \\((\\S+)\\)$" $line -> values mark pin cell]} {
            set values [regexp -all -inline -- $number $values]
            switch [llength $values] {
                4 { lassign $values load slew delay time }
                3 { lassign $values slew delay time; set load "" }
                1 { lassign $values time; set load ""; set slew ""; set delay "" }
                default { return -code error "unparsed report line: $line" }
            }
            set edge [expr {$mark eq "^" ? "rise" : "fall"}]
            if {$section ne "done"} {
                dict lappend rows $section [dict create pin $pin cell $cell edge $edge load $load slew $slew time $time]
            }
            continue
        }
        return -code error "unparsed report line: $line"
    }
    if {$arrival eq "" || [llength [dict get $rows data]] == 0} {
        return -code error "no data arrival time in the report"
    }
    return [dict create rows $rows clock_edge $clock_edge arrival $arrival]
}

# The cell arcs of a row list: each input pin row and the output row of the
# same instance after it. Ports and net arcs carry no cell arc.
proc arcs_of {rows} {
    set arcs {}
    set previous ""
    foreach row $rows {
        set cell [dict get $row cell]
        if {$cell eq "in" || $cell eq "out"} {
            set previous ""
            continue
        }
        if {[dict get $row load] ne "" && $previous ne ""
            && [instance_of [dict get $previous pin]] eq [instance_of [dict get $row pin]]} {
            if {[dict get $previous slew] eq ""} {
                return -code error "no input slew at [dict get $previous pin]"
            }
            lappend arcs [list [instance_of [dict get $row pin]] $cell [port_of [dict get $previous pin]] \
                              [port_of [dict get $row pin]] [dict get $row edge] [dict get $previous slew] \
                              [dict get $row load]]
        }
        set previous $row
    }
    return $arcs
}

# settings

foreach {name what} {UMSEL_LIBERTY library UMSEL_NETLIST netlist UMSEL_TOP "top module" UMSEL_PATHS_OUT folder
                     UMSEL_PATHS_SUBCKT "subcircuit file" UMSEL_PATHS_MODEL "model file"} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name names no $what"
        verdict
    }
}
foreach name {UMSEL_LIBERTY UMSEL_NETLIST UMSEL_PATHS_SUBCKT UMSEL_PATHS_MODEL} {
    if {![file isfile $env($name)]} {
        fail "$env($name) not found"
        verdict
    }
}
set top $env(UMSEL_TOP)
set out $env(UMSEL_PATHS_OUT)
file mkdir [file join $out decks]

guarded "library $env(UMSEL_LIBERTY)" { read_liberty $env(UMSEL_LIBERTY) }
guarded "netlist $env(UMSEL_NETLIST)" {
    read_verilog $env(UMSEL_NETLIST)
    link_design $top
}

# constraints

# The clock is propagated, so that a gated register's clock arrival holds
# the gate's delay. Data inputs change at the clock source's edge. No wire
# load and no parasitics are set.
guarded "constraints" {
    create_clock -name clk -period $period [get_ports clk]
    set_propagated_clock [all_clocks]
    set_input_transition $transition [all_inputs]
    set_input_delay 0 -clock clk [all_inputs -no_clocks]
    set_load $port_load [all_outputs]
}

set clock_pins [guarded "register clock pins" { names [all_registers -edge_triggered -clock_pins] }]
set input_ports [guarded "input ports" { names [all_inputs -no_clocks] }]
set registers [guarded "registers" { names [all_registers -edge_triggered -cells] }]
set data_pins [guarded "register data pins" { names [all_registers -edge_triggered -data_pins] }]
if {[llength $clock_pins] == 0 || [llength $data_pins] == 0} {
    fail "no edge-triggered register in $top"
    verdict
}

# paths

set lines {}
set decks [file join $out decks]

proc write_deck {path name} {
    global decks env
    guarded "deck $name" {
        sta::write_path_spice_cmd $path [file join $decks $name.sp] [file join $decks $name.subckt] \
            $env(UMSEL_PATHS_SUBCKT) $env(UMSEL_PATHS_MODEL) VDD VSS ngspice
    }
    return "decks/$name.sp"
}

proc path_line {name kind launch capture pin edge min_max arrival deck arcs} {
    set fields [list path $name $kind $launch $capture $pin $edge $min_max $arrival $deck]
    foreach arc $arcs {
        lappend fields [join $arc " "]
    }
    return [join $fields "\t"]
}

# Data paths start at a register's clock pin or at an input port; the
# launching clock edge of an input is the clock source's.
set starts {}
foreach launch_pin $clock_pins {
    lappend starts [list data [instance_of $launch_pin] [get_pins $launch_pin]]
}
foreach port $input_ports {
    lappend starts [list input $port [get_ports $port]]
}

set gated {}
set wires {}
set timed [dict create]
set repeats {}
foreach start $starts {
    lassign $start kind launch from
    foreach data_pin $data_pins {
        foreach edge {rise fall} {
            foreach min_max {max min} {
                set args [list -from $from -${edge}_to [get_pins $data_pin] -path_delay $min_max]
                set ends [guarded "paths $launch to $data_pin $edge $min_max" {
                    find_timing_paths {*}$args
                }]
                if {[llength $ends] == 0} {
                    continue
                }
                set end [lindex $ends 0]
                if {![$end is_check] || [$end is_unconstrained]} {
                    fail "$launch to $data_pin is not a checked path"
                    continue
                }
                set capture [instance_of $data_pin]
                set name "$top.$launch.$capture.$edge.$min_max"
                guarded "report $name" {
                    report_checks {*}$args -format full_clock_expanded -fields {cap slew input_pin} -digits $digits
                }
                if {[catch {read_report $captured} report]} {
                    fail "$name: $report"
                    continue
                }
                set rows [dict get $report rows data]
                set last [lindex $rows end]
                if {[dict get $last pin] ne $data_pin || [dict get $last edge] ne $edge} {
                    fail "$name: the report ends at [dict get $last pin] [dict get $last edge]"
                    continue
                }
                if {[dict get $report clock_edge data] eq ""} {
                    fail "$name: no launching clock edge in the report"
                    continue
                }
                set arrival [expr {[dict get $report arrival] - [dict get $report clock_edge data]}]
                if {[catch {arcs_of $rows} arcs]} {
                    fail "$name: $arcs"
                    continue
                }
                # a register inside an input's path is reached through its clear or preset arc
                set passed {}
                foreach arc $arcs {
                    if {$kind eq "input" && [lsearch -exact $registers [lindex $arc 0]] >= 0} {
                        lappend passed [lindex $arc 0]
                    }
                }
                if {[llength $passed] > 0} {
                    fail "$name: the input's path passes the register [lindex $passed 0]"
                    continue
                }
                # An input wired straight to the pin has no cell to time, and
                # write_path_spice crashes on it.
                if {[llength $arcs] == 0} {
                    lappend wires $name
                    continue
                }
                # The same arcs into another pin of the same net make the same
                # deck, which is timed once.
                set key [list $kind $launch $edge $min_max $arcs]
                if {[dict exists $timed $key]} {
                    lappend repeats [list $name [dict get $timed $key]]
                } else {
                    dict set timed $key $name
                    # path ends live only until the next search or report
                    set end [lindex [guarded "path $name" { find_timing_paths {*}$args }] 0]
                    set deck [write_deck [$end path] $name]
                    lappend lines [path_line $name $kind $launch $capture $data_pin $edge $min_max \
                                       [format %.${digits}f $arrival] $deck $arcs]
                }

                # A clock that passes a cell on its way to the capturing
                # register is timed as a path of its own. The setup check
                # takes the early capture clock and the hold check the late.
                set clock_rows [dict get $report rows capture]
                if {[llength $clock_rows] > 0 && [dict get [lindex $clock_rows end] pin] ne "$capture/CLK"} {
                    fail "$name: the capture clock path ends at [dict get [lindex $clock_rows end] pin]"
                    continue
                }
                if {[catch {arcs_of $clock_rows} clock_arcs]} {
                    fail "$name: $clock_arcs"
                    continue
                }
                if {[llength $clock_arcs] == 0} {
                    continue
                }
                set clock_min_max [expr {$min_max eq "max" ? "min" : "max"}]
                set clock_name "$top.clk.$capture.rise.$clock_min_max"
                if {[lsearch -exact $gated $clock_name] >= 0} {
                    continue
                }
                lappend gated $clock_name
                set key [list clock $clock_min_max $clock_arcs]
                if {[dict exists $timed $key]} {
                    lappend repeats [list $clock_name [dict get $timed $key]]
                    continue
                }
                dict set timed $key $clock_name
                set clock_last [lindex $clock_rows end]
                if {[dict get $clock_last edge] ne "rise"} {
                    fail "$clock_name: the capture clock falls at $capture/CLK"
                    continue
                }
                set clock_arrival [expr {[dict get $clock_last time] - [dict get $report clock_edge capture]}]
                set end [lindex [guarded "capture clock of $name" { find_timing_paths {*}$args }] 0]
                set clock_deck [write_deck [$end target_clk_path] $clock_name]
                lappend lines [path_line $clock_name clock clk $capture $capture/CLK rise $clock_min_max \
                                   [format %.${digits}f $clock_arrival] $clock_deck $clock_arcs]
            }
        }
    }
}
if {[llength $lines] == 0} {
    fail "no register-to-register path in $top"
}

# path list

set file [open [file join $out paths.txt] w]
puts $file "# umsel paths of $top: name kind launch capture pin edge min_max arrival_ns deck arcs"
puts $file "# an arc is: instance cell from_pin to_pin edge input_slew_ns load_pf"
puts $file [join [list sdc $period $transition $port_load] "\t"]
foreach line $lines {
    puts $file $line
}
foreach name $wires {
    puts $file [join [list wire $name] "\t"]
}
foreach repeat $repeats {
    puts $file [join [list same {*}$repeat] "\t"]
}
close $file
puts "== [llength $lines] paths written to [file join $out paths.txt]"
verdict
