# Verdict parsing shared by tests/run.tcl and its tests.

# GATE lines of an output; a job with rc != 0 and no FAIL line gets one.
proc gate_lines {text rc name} {
    set lines {}
    foreach l [split $text \n] {
        if {[regexp {^GATE \S+ \S+ (PASS|FAIL)( |$)} $l]} { lappend lines $l }
    }
    set anyfail [expr {[lsearch -regexp $lines {^GATE \S+ \S+ FAIL}] >= 0}]
    if {![llength $lines]} {
        lappend lines "GATE $name - FAIL no verdict printed (exit code $rc)"
    } elseif {$rc != 0 && !$anyfail} {
        lappend lines "GATE $name - FAIL exit code $rc with no FAIL verdict"
    }
    return $lines
}


# Is a fault caught? text: the output of the fault's make targets; caught_by: gates that must print
# FAIL; passes: gates that must still print PASS. Returns {caught got missing badpass}.
proc fault_verdict {text caught_by passes} {
    set lines [split $text \n]
    set got {}
    foreach gate $caught_by {
        if {[lsearch -regexp $lines "^GATE $gate \\S+ FAIL"] >= 0} { lappend got $gate }
    }
    set missing [lmap g $caught_by {expr {$g in $got ? [continue] : $g}}]
    set badpass {}
    foreach gate $passes {
        if {[lsearch -regexp $lines "^GATE $gate \\S+ PASS"] < 0 || [lsearch -regexp $lines "^GATE $gate \\S+ FAIL"] >= 0} {
            lappend badpass $gate
        }
    }
    return [list [expr {![llength $missing] && ![llength $badpass]}] $got $missing $badpass]
}
