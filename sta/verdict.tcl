# Verdict and guarded steps of our OpenSTA scripts (source after setting check_name)

set problems {}
set captured ""

proc fail {reason} {
    global problems
    lappend problems $reason
    puts "FAIL: $reason"
}

proc verdict {} {
    global problems check_name
    if {[llength $problems] == 0} {
        puts "$check_name: PASS"
        exit 0
    }
    set line "$check_name: FAIL: [lindex $problems 0]"
    set more [expr {[llength $problems] - 1}]
    if {$more > 0} {
        append line " (and $more more)"
    }
    puts $line
    exit 1
}

# OpenSTA prints a warning and carries on with exit status 0, so every
# command runs with its output captured, echoed and searched for warnings.
# An error in any step ends the run, because nothing after it can be trusted.
proc guarded {step body} {
    global captured
    puts "== $step"
    flush stdout
    sta::redirect_string_begin
    set code [catch {uplevel 1 $body} result]
    set captured [sta::redirect_string_end]
    puts -nonewline $captured
    foreach line [split $captured "\n"] {
        if {[regexp {^(Warning|Error)} $line]} {
            fail "$step: $line"
        }
    }
    if {$code == 1} {
        fail "$step: $result"
        verdict
    }
    return $result
}
