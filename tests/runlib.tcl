# Verdict parsing shared by tests/run.tcl and its tests.

# ---- verdict lines -------------------------------------------------------------------------------
# A verdict line: `GATE <gate> <subject> PASS|FAIL` and an optional figure after one space. Returns
# {gate subject verdict figure}, or {} for any other line.
proc gate_parse {line} {
    if {[regexp {^GATE (\S+) (\S+) (PASS|FAIL)(?: (.*))?$} $line -> g s v fig]} { return [list $g $s $v $fig] }
    return {}
}
# A line that looks like a verdict (starts with the word GATE) whether it parses or not.
proc gate_looking {line} { regexp {^\s*GATE(\s|$)} $line }

# The verdict lines of one job's output (text, exit code rc, job name). A GATE-looking line that does
# not parse, no verdict at all, and a non-zero exit code without a FAIL line each add a FAIL line of
# the gate `runner` with the job's name as subject.
proc gate_lines {text rc name} {
    set lines {}
    set extra {}
    foreach l [split $text \n] {
        if {[llength [gate_parse $l]]} {
            lappend lines $l
        } elseif {[gate_looking $l]} {
            lappend extra "GATE runner $name FAIL unparsed line '[string trim $l]'"
        }
    }
    set anyfail [expr {[lsearch -regexp $lines {^GATE \S+ \S+ FAIL}] >= 0}]
    if {![llength $lines]} {
        lappend extra "GATE runner $name FAIL no verdict printed (exit code $rc)"
    } elseif {$rc != 0 && !$anyfail} {
        lappend extra "GATE runner $name FAIL exit code $rc with only PASS verdicts"
    }
    return [concat $lines $extra]
}

# The expected list against the lines a run printed. lines: every verdict line of the run (the
# runner's own `GATE runner ...` lines are skipped: they are failures already); expected: a list of
# "gate subject" (tests/gates.tcl expect_lines). Returns the FAIL lines: one per expected line missing,
# per line printed more than once, and per line that is not on the list.
proc expect_check {lines expected} {
    set count [dict create]
    set order {}
    foreach l $lines {
        set p [gate_parse $l]
        if {![llength $p] || [lindex $p 0] eq "runner"} continue
        set k "[lindex $p 0] [lindex $p 1]"
        if {![dict exists $count $k]} { lappend order $k; dict set count $k 0 }
        dict incr count $k
    }
    set out {}
    foreach k $expected {
        lassign $k g s
        if {![dict exists $count $k]} {
            lappend out "GATE $g $s FAIL no verdict printed (the expected list, tests/gates.tcl, names it)"
        } elseif {[dict get $count $k] > 1} {
            lappend out "GATE runner $g:$s FAIL [dict get $count $k] verdicts printed for one subject"
        }
    }
    foreach k $order {
        if {$k ni $expected} {
            lassign $k g s
            lappend out "GATE runner $g:$s FAIL not on the expected list (tests/gates.tcl)"
        }
    }
    return $out
}

# A string as a regular expression that matches it literally.
proc re_quote {s} { regsub -all {[][\\.*+?(){}^$|]} $s {\\&} }

# The test rows of the expected list (tests/gates.tcl gate_table, kind test): each file and each named
# test must be there. Returns FAIL lines for what is missing.
proc expect_tests {rows root} {
    set out {}
    foreach row $rows {
        lassign $row kind name subjects
        if {$kind ne "test"} continue
        set p [file join $root tests unit $name.test]
        if {![file exists $p]} { lappend out "GATE runner test:$name FAIL tests/unit/$name.test is missing (tests/gates.tcl names it)"; continue }
        set f [open $p]; set text [read $f]; close $f
        foreach s $subjects {
            set lit [string trimright $s *]
            set re "(^|\n)\\s*test [re_quote $lit][expr {$s eq $lit ? {\s} : {}}]"
            if {![regexp $re $text]} { lappend out "GATE runner test:$name FAIL tests/unit/$name.test has no test $s (tests/gates.tcl names it)" }
        }
    }
    return $out
}

# ---- planted faults (the shared fault format of spec/numbers.json "faults") ------------------------
# A fault entry's fields, checked before it runs; ids: the row IDs of spec/SPEC.md. Returns "" or the
# problem.
proc fault_entry_problem {f ids} {
    foreach k {id name patch targets caught_by} {
        if {![dict exists $f $k]} { return "no field $k" }
    }
    if {[dict get $f id] ni $ids} { return "id [dict get $f id] is not a row of spec/SPEC.md" }
    if {![llength [dict get $f caught_by]]} { return "caught_by is empty" }
    foreach e [dict get $f caught_by] {
        if {![dict exists $e gate] || ![dict exists $e reason] || [string trim [dict get $e reason]] eq ""} {
            return "a caught_by entry without gate or reason: {$e}"
        }
        foreach k {subject reason} {
            if {[dict exists $e $k] && [catch {regexp -- [dict get $e $k] {}} err]} { return "caught_by $k is not a regular expression: $err" }
        }
    }
    set passes [expr {[dict exists $f passes] ? [dict get $f passes] : {}}]
    foreach e $passes {
        if {![dict exists $e gate]} { return "a passes entry without gate: {$e}" }
    }
    return ""
}

# The verdict lines of gate g in lines whose subject matches the entry's subject regex (any subject
# when it has none): a list of {subject verdict figure}.
proc fault_gate_lines {lines e} {
    set out {}
    foreach l $lines {
        set p [gate_parse $l]
        if {![llength $p] || [lindex $p 0] ne [dict get $e gate]} continue
        if {[dict exists $e subject] && ![regexp -- [dict get $e subject] [lindex $p 1]]} continue
        lappend out [lrange $p 1 3]
    }
    return $out
}

# Is a fault caught? text: the output of the fault's make targets on its copy; caught_by: entries
# {gate subject? reason}; passes: entries {gate subject?}. Caught only when every caught_by entry has
# a FAIL line of its gate, subject and reason, and every passes entry has a PASS line and no FAIL line.
# Returns {caught got what}: got the lines that caught it, what says for each entry that was not met
# what its gate printed instead.
proc fault_verdict {text caught_by passes} {
    set lines [split $text \n]
    set got {}
    set what {}
    foreach e $caught_by {
        set g [dict get $e gate]
        set ls [fault_gate_lines $lines $e]
        set hit {}
        foreach x $ls {
            lassign $x s v fig
            if {$v eq "FAIL" && [regexp -- [dict get $e reason] $fig]} { set hit "$g $s FAIL $fig"; break }
        }
        if {$hit ne ""} { lappend got $hit; continue }
        set sub [expr {[dict exists $e subject] ? " /[dict get $e subject]/" : ""}]
        if {![llength $ls]} {
            lappend what "no $g$sub line"
        } else {
            lappend what "$g$sub not failed for /[dict get $e reason]/: [join [lmap x $ls {join $x { }}] {; }]"
        }
    }
    foreach e $passes {
        set g [dict get $e gate]
        set ls [fault_gate_lines $lines $e]
        set sub [expr {[dict exists $e subject] ? " /[dict get $e subject]/" : ""}]
        set fails [lmap x $ls {expr {[lindex $x 1] eq "FAIL" ? [join $x { }] : [continue]}}]
        if {![llength $ls]} {
            lappend what "no $g$sub line (it must pass)"
        } elseif {[llength $fails]} {
            lappend what "$g$sub must pass: [join $fails {; }]"
        }
    }
    return [list [expr {![llength $what]}] $got $what]
}

# The FAULT line of one fault. f: its entry; text, rc: its copy's output and exit code; applied: did
# the patch apply; ids: SPEC.md row IDs. Returns {caught line}.
proc fault_line {f text rc applied ids} {
    set name [dict get $f name]
    set problem [fault_entry_problem $f $ids]
    if {$problem ne ""} { return [list 0 "FAULT $name MISSED (spec/numbers.json entry: $problem)"] }
    if {!$applied} { return [list 0 "FAULT $name MISSED (the patch did not apply: [string trim [lindex [split [string trim $text] \n] end]])"] }
    set passes [expr {[dict exists $f passes] ? [dict get $f passes] : {}}]
    lassign [fault_verdict $text [dict get $f caught_by] $passes] caught got what
    if {$caught} { return [list 1 "FAULT $name CAUGHT [join [lsort -unique [lmap e [dict get $f caught_by] {dict get $e gate}]] ,] ([join $got {; }])"] }
    # the build broke: make's own error lines say where
    set broke [lsearch -all -inline -regexp [split $text \n] {^make(\[\d+\])?: \*\*\* }]
    if {$rc != 0 && [llength $broke]} { lappend what "make exit code $rc, first error: [string trim [lindex $broke 0]]" }
    return [list 0 "FAULT $name MISSED ([join $what {; }])"]
}

# ---- the specification's rows, the expected list and the unmet list --------------------------------
# Row IDs of spec/SPEC.md (table rows `| ID | ... |`).
proc spec_ids {text} {
    lmap {all id} [regexp -all -inline -line {^\| ([A-Z][A-Z0-9]*\.[A-Z0-9_]+) \|} $text] {set id}
}
# Rows of spec/unmet.tsv: {id text} per line (blank lines and # lines skipped).
proc unmet_read {text} {
    set rows {}
    foreach l [split $text \n] {
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        set parts [split $l \t]
        lappend rows [list [lindex $parts 0] [join [lrange $parts 1 end] " "]]
    }
    return $rows
}
# SPEC.md rows that nothing names: not a row of the expected list (tests/gates.tcl gate_rows), not a
# fault's id, not on the unmet list. Returns the IDs.
proc spec_rows_uncovered {ids rows faults unmet} {
    set named {}
    foreach r $rows { lappend named {*}[lindex $r 3] }
    foreach f $faults { if {[dict exists $f id]} { lappend named [dict get $f id] } }
    foreach u $unmet { lappend named [lindex $u 0] }
    lmap id $ids { expr {$id in $named ? [continue] : $id} }
}
# IDs named by the expected list, the faults or the unmet list that are not rows of SPEC.md.
proc spec_rows_unknown {ids rows faults unmet} {
    set named {}
    foreach r $rows { lappend named {*}[lindex $r 3] }
    foreach f $faults { if {[dict exists $f id]} { lappend named [dict get $f id] } }
    foreach u $unmet { lappend named [lindex $u 0] }
    lsort -unique [lmap id $named { expr {$id in $ids ? [continue] : $id} }]
}

# The unmet rows of a run: the list file's, the run's time when over the specification's limit, and the
# cases that are not clean. case_summary: the cases summary line ({} when the cases did not run);
# case_misses: {id reason} of each case that is not clean.
proc unmet_rows {unmet minutes limit case_summary case_misses} {
    set rows $unmet
    if {$minutes > $limit} {
        lappend rows [list S17.CI_60MIN [format "this run took %.1f minutes, over the specification's %s" $minutes $limit]]
    }
    if {$case_summary eq {}} {
        lappend rows [list S12.CLEAN36 "the generated cases did not run in this run"]
    } elseif {![regexp {^GATE cases summary PASS } $case_summary]} {
        lappend rows [list S12.CLEAN36 [string range $case_summary [string length "GATE cases summary FAIL "] end]]
    }
    foreach m $case_misses { lappend rows [list S12.CLEAN36 "[lindex $m 0]: [lindex $m 1]"] }
    return $rows
}

# The UNMET lines of the rows, then their count.
proc unmet_lines {rows} {
    set out [lmap r $rows {expr {"UNMET [lindex $r 0] [lindex $r 1]"}}]
    lappend out "UNMET count [llength $rows]"
}

# The run's last lines and exit code: `wall time`, `N passed, N failed`; exit 1 when anything failed.
proc run_summary {minutes passed failed} {
    list [list [format "wall time %.1f minutes" $minutes] "$passed passed, $failed failed"] [expr {$failed ? 1 : 0}]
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

# The case list: the ids of the functions file numbers.json cases.functions names (relative to root).
# Returns {ids problem}: no ids and the problem when the list or its numbers cannot be read.
proc case_list {numbers root} {
    if {[catch {
        set cn [dict get $numbers cases]
        dict get $cn clean_min
        dict get $cn count
        set f [open [file join $root [dict get $cn functions]]]; set fl [::json::json2dict [read $f]]; close $f
        set ids {}
        foreach e [dict get $fl functions] { lappend ids [dict get $e id] }
    } err]} {
        return [list {} "case list: $err"]
    }
    return [list $ids ""]
}

# The cases' summary line and misses from their output (text: every case job's output together).
# Returns {summary misses}: misses a list of {id reason} of the cases that are not clean.
proc cases_result {text ids numbers problem} {
    set v [case_verdicts $text $ids]
    if {$problem eq ""} {
        set summary [cases_summary $v [dict get $numbers cases count] [dict get $numbers cases clean_min]]
    } else {
        set summary "GATE cases summary FAIL 0/0 clean; $problem"
    }
    set misses {}
    dict for {id why} $v { if {$why ne ""} { lappend misses [list $id $why] } }
    return [list $summary $misses]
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
