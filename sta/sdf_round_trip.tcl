# SDF of one sg13g2_sdfbbp_1 written by OpenSTA and read back (sta -no_init -no_splash -exit)
#
# UMSEL_LIBERTY names the library and UMSEL_SDF the SDF file to write.

set here [file dirname [file normalize [info script]]]
set top scan_flop
set instance flop
# the sdf_cond of the library's scan-mode arcs, which OpenSTA writes as the COND of an IOPATH
set scan_cond "SCE == 1'b1"

# verdict and guarded steps
set check_name "SDF round trip"
source [file join [file dirname [file normalize [info script]]] verdict.tcl]

# library, netlist and the file to write

foreach {name what} {UMSEL_LIBERTY library UMSEL_SDF "SDF file to write"} {
    if {![info exists env($name)]} {
        fail "$name names no $what"
        verdict
    }
}
set liberty $env(UMSEL_LIBERTY)
set sdf $env(UMSEL_SDF)
if {![file isfile $liberty]} {
    fail "library $liberty not found"
    verdict
}
set netlist [file join $here scan_flop.v]
file delete -force $sdf

guarded "library $liberty" { read_liberty $liberty }
guarded "netlist $netlist" {
    read_verilog $netlist
    link_design $top
}

# Inputs switch in 50 ps and the outputs drive 5 fF, both inside every table
# grid, so no lookup extrapolates. OpenSTA leaves the set and clear arcs out
# of its delay calculation unless told, and would write them as zero.
guarded "constraints" {
    set sta_preset_clear_arcs_enabled 1
    set_input_transition 0.05 [all_inputs]
    set_load 0.005 [all_outputs]
}

# the round trip

guarded "write_sdf $sdf" { write_sdf -digits 4 -no_timestamp $sdf }
if {[catch {set file [open $sdf]; set text [read $file]; close $file} error]} {
    fail "$sdf: $error"
    verdict
}
guarded "read_sdf $sdf" { read_sdf $sdf }
guarded "annotation" {
    report_annotated_delay
    report_annotated_check
}
# every arc of the instance with its annotated delays, the conditional ones named
guarded "annotated arcs from $instance/CLK" { report_edges -from [get_pins $instance/CLK] }

# The IOPATH entries of the SDF, each with its condition or none: OpenSTA
# writes a conditional one as (COND expression (IOPATH from to ...)).
proc iopaths {text} {
    set result {}
    set pattern {(?:\(COND\s+([^()]*?)\s*)?\(IOPATH\s+(\S+)\s+(\S+)\s}
    foreach {match cond from to} [regexp -all -inline $pattern $text] {
        lappend result [list [string map {" " "" "\t" "" "\n" ""} $cond] $from $to]
    }
    return $result
}

# The scan mode's clock-to-output delays must reach the SDF under their
# condition, beside the unconditional ones.
set entries [iopaths $text]
foreach output {Q Q_N} {
    foreach {cond label} [list [string map {" " ""} $scan_cond] "(COND $scan_cond (IOPATH CLK $output ...))" \
                              "" "unconditional (IOPATH CLK $output ...)"] {
        if {[lsearch -exact $entries [list $cond CLK $output]] < 0} {
            fail "no $label in $sdf"
        }
    }
}
verdict
