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

# ---- the generated cases (specification S12) ---------------------------------------------------
# Verdicts of the cases from their output. text: every case job's output together; ids: the case ids
# of functions.json. A case is clean when it has exactly one `GATE case-drc <id> PASS` and exactly one
# `GATE case-lvs <id> PASS` line and no line naming it that is not a verdict. A missing line, a
# second line, a FAIL or an unparsed line makes the case not clean. Returns a dict id -> reason, the
# reason empty for a clean case; lines about ids not in the list are not counted.
proc case_verdicts {text ids} {
    set got [dict create]
    set garbled [dict create]
    foreach l [split $text \n] {
        if {![string match "GATE case-*" $l]} continue
        if {[regexp {^GATE case-(drc|lvs) (\S+) (PASS|FAIL)(?: (.*))?$} $l -> check id v fig]} {
            dict lappend got $id,$check [list $v [string trim $fig]]
        } elseif {[regexp {^GATE \S+ (\S+)} $l -> id]} {
            dict lappend garbled $id $l
        }
    }
    set out [dict create]
    foreach id $ids {
        set why {}
        if {[dict exists $garbled $id]} {
            lappend why "unparsed line '[lindex [dict get $garbled $id] 0]'"
        }
        set figs {}
        foreach check {drc lvs} {
            set vs [expr {[dict exists $got $id,$check] ? [dict get $got $id,$check] : {}}]
            if {[llength $vs] == 0} {
                lappend why "no case-$check line"
            } elseif {[llength $vs] > 1} {
                lappend why "[llength $vs] case-$check lines"
            } elseif {[lindex $vs 0 0] ne "PASS"} {
                lappend figs $check [lindex $vs 0 1]
            }
        }
        # a synthesis failure prints the same figure on both checks: say it once
        if {[llength $figs] == 4 && [lindex $figs 1] eq [lindex $figs 3]} {
            lappend why [lindex $figs 1]
        } else {
            foreach {check fig} $figs { lappend why "$check $fig" }
        }
        dict set out $id [join $why "; "]
    }
    return $out
}

# The summary verdict: PASS when at least `min` of the cases are clean and the list holds `count`
# cases. Returns the GATE line.
proc cases_summary {verdicts count min} {
    set clean 0
    dict for {id why} $verdicts { if {$why eq ""} { incr clean } }
    set n [dict size $verdicts]
    set pass [expr {$clean >= $min && $n == $count}]
    set line "GATE cases summary [expr {$pass ? "PASS" : "FAIL"}] $clean/$n clean (specification: at least $min)"
    if {$n != $count} { append line "; the case list holds $n functions, the specification $count" }
    return $line
}

# ---- per-cell report figures -------------------------------------------------------------------
# The synthesiser's plan file (build/<CELL>/<CELL>.plan): lines `key value` (the value is the rest of
# the line; blank lines and lines starting with # are skipped); returns a dict key -> list of its
# values, or raises an error naming the first line that is not a key and a value.
proc plan_read {text} {
    set d [dict create]
    set n 0
    foreach l [split $text \n] {
        incr n
        if {[string trim $l] eq "" || [string index [string trim $l] 0] eq "#"} continue
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+(\S.*?)\s*$} $l -> k v]} {
            error "line $n is not 'key value': '$l'"
        }
        dict lappend d $k $v
    }
    return $d
}

# The report's figures of one cell and their check. plan: text of the plan file (or {} when it does
# not exist: planok 0); seconds: text of synth.seconds (or {}). Returns {pass figures problems}:
# figures a dict sites, lower_bound_sites, lower_bound_um, seconds (each a value or "missing").
proc report_figures {plantext planok secondstext} {
    set problems {}
    set fig [dict create sites missing lower_bound_sites missing lower_bound_um missing seconds missing]
    if {!$planok} {
        lappend problems "no plan file"
    } elseif {[catch {plan_read $plantext} plan]} {
        lappend problems "plan file: $plan"
    } else {
        foreach k {sites lower_bound_sites lower_bound_um} {
            if {![dict exists $plan $k]} { lappend problems "plan has no $k"; continue }
            set vs [dict get $plan $k]
            if {[llength $vs] != 1} { lappend problems "plan has [llength $vs] lines $k"; continue }
            set v [lindex $vs 0]
            if {$k eq "lower_bound_um"} {
                if {![string is double -strict $v] || $v <= 0} { lappend problems "plan $k '$v' is not a positive number"; continue }
            } elseif {![string is integer -strict $v] || $v < 1} {
                lappend problems "plan $k '$v' is not a positive whole number"; continue
            }
            dict set fig $k $v
        }
        if {[string is integer -strict [dict get $fig sites]] && [string is integer -strict [dict get $fig lower_bound_sites]]
                && [dict get $fig lower_bound_sites] > [dict get $fig sites]} {
            lappend problems "lower bound [dict get $fig lower_bound_sites] sites is above the width [dict get $fig sites] sites"
        }
    }
    set s [string trim $secondstext]
    if {$s eq ""} {
        lappend problems "no synthesis time (synth.seconds)"
    } elseif {![string is double -strict $s] || $s < 0} {
        lappend problems "synthesis time '$s' is not a number of seconds"
    } else {
        dict set fig seconds $s
    }
    return [list [expr {![llength $problems]}] $fig $problems]
}

# A figure of report_figures with its unit, or "missing".
proc report_value {fig key unit} {
    set v [dict get $fig $key]
    return [expr {$v eq "missing" ? "missing" : "$v $unit"}]
}
# The figure of the report gate: width, lower bound and synthesis time.
proc report_summary {fig} {
    set lb [report_value $fig lower_bound_sites sites]
    if {[dict get $fig lower_bound_um] ne "missing"} { append lb " ([dict get $fig lower_bound_um] um)" }
    return "width [report_value $fig sites sites], lower bound $lb, synthesis [report_value $fig seconds s]"
}
