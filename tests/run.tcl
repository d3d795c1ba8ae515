# Ixthal test runner: the README's test command (`make test`) and what .ci/run calls.
#
#   tclsh tests/run.tcl ?-jobs N? ?-only PHASE,...?
#
# Phases, in this order (the central cell first, then the block, then the planted faults):
#   build   snapshot of the committed views (build/committed/), then `make` regenerates everything
#           (make all: every cell of netlist/cells.json side by side on `nproc` jobs); the whole make
#           time is timed here, each cell's synthesis by its make rule (build/<CELL>/synth.seconds)
#   cell    the sign-off gates of the cells (tests/gates.tcl builds them from netlist/cells.json)
#   cases   the generated functions of tests/cases/functions/functions.json, each synthesised and run
#           through the kit's DRC and LVS (tests/case.tcl, run folder build/cases/<ID>/); its lines
#           are printed but only the summary `GATE cases summary` is counted (a case that is not
#           clean is a listed miss: an UNMET line). Runs in the same job pool as the cell gates.
#   unit    the tcltest files tests/unit/*.test
#   block   the block gates
#   faults  every planted fault of spec/numbers.json on a copy of the repository
#   report  the per-cell reports build/reports/<CELL>.txt and their check (GATE report <CELL>): width
#           in sites, lower bound and synthesis time
#   unmet   the unmet list (spec/unmet.tsv, the cases that are not clean, figures of this run not met)
# Prints `GATE ...`, `FAULT ...`, `TEST ...` and `UNMET ...` lines and ends with `N passed, N failed`.
# Exit code 0 only when nothing failed. A gate that prints no verdict or exits non-zero without a FAIL
# line counts as FAIL. Jobs run side by side, -jobs at a time (default: `nproc`).
package require json

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set ::env(PDK) ihp-sg13g2
set jobs [string trim [exec nproc]]
set only {}
foreach {k v} $argv {
    switch -- $k {
        -jobs { set jobs $v }
        -only { set only [split $v ,] }
        default { puts stderr "run.tcl: unknown option $k"; exit 2 }
    }
}
proc want {phase} { expr {$::only eq {} || $phase in $::only} }

set passed 0
set failed 0
set t0 [clock seconds]
set out [file join $root build tests]
file mkdir $out

proc say {line} { puts $line; flush stdout }

# ---- a small job pool: each job is a shell command with its output in a file -----------------
proc pool_run {jobs cmds} {
    # cmds: list of {id dir command}; returns dict id -> {rc outfile}
    set res [dict create]
    set queue $cmds
    set running [dict create]
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $jobs} {
            lassign [lindex $queue 0] id dir cmd
            set queue [lrange $queue 1 end]
            set of [file join $::out [string map {/ _ " " _} $id].out]
            set rf $of.rc
            file delete -force $rf
            exec sh -c "cd '$dir' && ( $cmd ) > '$of' 2>&1; echo \$? > '$rf'" &
            dict set running $id [list $of $rf]
        }
        after 200
        dict for {id f} $running {
            lassign $f of rf
            if {[file exists $rf]} {
                set fh [open $rf]; set rc [string trim [read $fh]]; close $fh
                if {$rc eq ""} continue
                dict set res $id [list $rc $of]
                dict unset running $id
            }
        }
    }
    return $res
}

proc readfile {path} {
    if {![file exists $path]} { return "" }
    set f [open $path]; set t [read $f]; close $f
    return $t
}

set all_gates {}
proc count_gate {line} {
    if {[regexp {^GATE \S+ \S+ PASS} $line]} { incr ::passed } else { incr ::failed }
    lappend ::all_gates $line
    say $line
}

set numbers [::json::json2dict [readfile spec/numbers.json]]
source [file join $root tests gates.tcl]
source [file join $root tests runlib.tcl]

# ---- build ------------------------------------------------------------------------------------
set cells_json [dict create]
if {[catch {
    set f [open [file join $root netlist cells.json]]; set cells_json [dict get [::json::json2dict [read $f]] cells]; close $f
} err]} { set cells_json [dict create] }
set make_seconds {}
if {[want build]} {
    # the committed views, as they were before this run regenerated them (make snapshot); make all runs
    # on every core and goes on past a failing cell (Makefile)
    set tb [clock milliseconds]
    set r [pool_run 1 [list [list make $root "make snapshot && make all"]]]
    set make_seconds [expr {([clock milliseconds] - $tb) / 1000}]
    lassign [dict get $r make] rc of
    # verdicts printed while building (the extraction's)
    foreach l [split [readfile $of] \n] {
        if {[regexp {^GATE \S+ \S+ (PASS|FAIL)( |$)} $l]} { count_gate $l }
    }
    # a cell whose synthesis failed has no GDS (its make rule removes the old outputs first)
    set nogds {}
    foreach c [dict keys $cells_json] {
        if {![file exists [file join $root build $c $c.gds]]} { lappend nogds $c }
    }
    set what "`make snapshot && make all` ([exec nproc] jobs) took $make_seconds s"
    if {$rc == 0 && ![llength $nogds]} {
        count_gate "GATE build all PASS make regenerated every cell and view; $what"
    } else {
        count_gate "GATE build all FAIL make exit code $rc[expr {[llength $nogds] ? ", no layout of [join $nogds {, }]" : ""}] (see build/tests/make.out, build/<CELL>/synth.log); $what"
        puts [join [lrange [split [readfile $of] \n] end-20 end] \n]
    }
}

# ---- gates and cases ------------------------------------------------------------------------
proc gate_cmds {list} {
    set cmds {}
    foreach g $list {
        lassign $g name cmd
        lappend cmds [list $name $::root $cmd]
    }
    return $cmds
}
proc print_gates {list r} {
    foreach g $list {
        lassign $g name cmd
        lassign [dict get $r $name] rc of
        foreach l [gate_lines [readfile $of] $rc $name] { count_gate $l }
    }
}
proc run_gates {phase list} { print_gates $list [pool_run $::jobs [gate_cmds $list]] }

# The case list (functions.json) and its numbers; a list that cannot be read leaves no case, and the
# summary fails on the count.
set case_ids {}
set case_misses {}
set case_summary {}
set case_problem {}
if {[want cases]} {
    if {[catch {
        set cn [dict get $numbers cases]
        set f [open [file join $root [dict get $cn functions]]]; set fl [::json::json2dict [read $f]]; close $f
        foreach e [dict get $fl functions] { lappend case_ids [dict get $e id] }
        dict get $cn clean_min
        dict get $cn count
    } err]} {
        set case_problem "case list: $err"
        set case_ids {}
    }
}
set case_cmds {}
foreach id $case_ids { lappend case_cmds [list case-$id $root "tclsh tests/case.tcl $id"] }
set cell_list [expr {[want cell] ? $cell_gates : {}}]
if {[llength $cell_list] || [want cases]} {
    set r [pool_run $jobs [concat [gate_cmds $cell_list] $case_cmds]]
    print_gates $cell_list $r
    if {[want cases]} {
        set text {}
        foreach id $case_ids {
            lassign [dict get $r case-$id] rc of
            set t [readfile $of]
            append text $t \n
            # printed, not counted: only the summary counts
            foreach l [split $t \n] { if {[string match "GATE case-*" $l]} { say $l } }
        }
        set v [case_verdicts $text $case_ids]
        if {$case_problem eq ""} {
            set case_summary [cases_summary $v [dict get $numbers cases count] [dict get $numbers cases clean_min]]
        } else {
            set case_summary "GATE cases summary FAIL 0/0 clean; $case_problem"
        }
        count_gate $case_summary
        dict for {id why} $v { if {$why ne ""} { lappend case_misses [list $id $why] } }
    }
}

# ---- unit tests -------------------------------------------------------------------------------
if {[want unit]} {
    set cmds {}
    foreach t [lsort [glob -nocomplain tests/unit/*.test]] {
        lappend cmds [list $t $root "tclsh $t"]
    }
    set r [pool_run $jobs $cmds]
    foreach t [lsort [glob -nocomplain tests/unit/*.test]] {
        lassign [dict get $r $t] rc of
        set text [readfile $of]
        # tcltest's summary line
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> tot p s f]} {
            incr passed $p
            incr failed [expr {$f + $s}]
            set v [expr {($f + $s) == 0 && $rc == 0 ? "PASS" : "FAIL"}]
            say "TEST [file rootname [file tail $t]] $v $p passed, $f failed, $s skipped"
            foreach l [split $text \n] {
                if {[regexp {^==== (\S+) .*FAILED} $l]} { say "  failed: $l" }
            }
        } else {
            incr failed
            say "TEST [file rootname [file tail $t]] FAIL no tcltest summary (exit code $rc)"
            puts [join [lrange [split $text \n] end-10 end] \n]
        }
    }
}

if {[want block]} { run_gates block $block_gates }

# ---- planted faults ---------------------------------------------------------------------------
if {[want faults]} {
    set fdir [file join $root build faults]
    file delete -force $fdir
    file mkdir $fdir
    set tracked [split [string trim [exec git -C $root ls-files]] \n]
    set cmds {}
    foreach f [dict get $numbers faults] {
        set name [dict get $f name]
        set copy [file join $fdir $name]
        file mkdir $copy
        foreach p $tracked {
            if {![file exists $p]} continue
            file mkdir [file join $copy [file dirname $p]]
            file copy -force $p [file join $copy $p]
        }
        set patch [file join $root [dict get $f patch]]
        set targets [join [dict get $f targets] " "]
        lappend cmds [list $name $copy "patch -p1 --no-backup-if-mismatch < '$patch' && echo PATCH-APPLIED && make -k $targets"]
    }
    set r [pool_run $jobs $cmds]
    foreach f [dict get $numbers faults] {
        set name [dict get $f name]
        lassign [dict get $r $name] rc of
        set text [readfile $of]
        if {[string first PATCH-APPLIED $text] < 0} {
            incr failed
            say "FAULT $name MISSED patch did not apply"
            continue
        }
        set passes [expr {[dict exists $f passes] ? [dict get $f passes] : {}}]
        lassign [fault_verdict $text [dict get $f caught_by] $passes] caught got missing badpass
        set why {}
        foreach gate $got {
            lappend why [string range [lsearch -inline -regexp [split $text \n] "^GATE $gate \\S+ FAIL"] 5 end]
        }
        if {$caught} {
            incr passed
            say "FAULT $name CAUGHT [join $got ,] ([join $why {; }])"
        } else {
            incr failed
            say "FAULT $name MISSED not failed by: [join $missing ,][expr {[llength $badpass] ? "; expected PASS missing: [join $badpass ,]" : ""}]"
        }
    }
}

# ---- per-cell reports (build/reports/<CELL>.txt; `make reports` copies them beside the cells) ---
if {[want report]} {
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set dirty [expr {[string trim [exec git -C $root status --porcelain --untracked-files=no]] ne "" ? " (with uncommitted changes)" : ""}]
    set run "`make test` (tests/run.tcl) at commit $commit$dirty"
    file mkdir [file join $root build reports]
    if {![dict size $cells_json]} { count_gate "GATE report cells FAIL netlist/cells.json could not be read: no cell to report" }
    foreach cell [dict keys $cells_json] {
        set plan [file join $root build $cell $cell.plan]
        set sec [file join $root build $cell synth.seconds]
        lassign [report_figures [readfile $plan] [file exists $plan] [readfile $sec]] pass fig problems
        set rline "GATE report $cell [expr {$pass ? "PASS" : "FAIL"}] [report_summary $fig]"
        if {[llength $problems]} { append rline "; [join $problems {; }]" }
        count_gate $rline
        set lines [lsearch -all -inline -regexp $::all_gates "^GATE \\S+ ${cell}(/\\S+)? "]
        set f [open [file join $root build reports $cell.txt] w]
        puts $f "Ixthal report of $cell"
        puts $f "Made by $run, [clock format [clock seconds] -format {%Y-%m-%d} -gmt 1]."
        puts $f "The lines are that run's verdicts on this cell, then its library-wide verdicts (per corner and"
        puts $f "the abutment array); the block, the faults and the unit tests are in the run's own output."
        set lef [file join $root cells $cell $cell.lef]
        if {[regexp {SIZE\s+(\S+)\s+BY\s+(\S+)} [readfile $lef] -> w h]} { puts $f "Size: $w x $h um (cells/$cell/$cell.lef)" }
        puts $f "Width: [report_value $fig sites sites] (build/$cell/$cell.plan, key sites; written by the synthesiser in that run's make all)"
        puts $f "Lower bound of the width: [report_value $fig lower_bound_sites sites], [report_value $fig lower_bound_um um] (build/$cell/$cell.plan, keys lower_bound_sites and lower_bound_um)"
        puts $f "Synthesis time: [report_value $fig seconds s] (build/$cell/synth.seconds: the Magic run timed by its make rule in that run's make all, [exec nproc] jobs)"
        puts $f "Whole make time: [expr {$make_seconds eq {} ? "missing (the build phase did not run)" : "$make_seconds s (`make snapshot && make all`, timed by tests/run.tcl)"}]"
        puts $f ""
        foreach l $lines { puts $f $l }
        set wide [lsearch -all -inline -regexp $::all_gates {^GATE (liberty\S*|anchor|drc|cases) (tt|ss|ff|typ/\S+|slow/\S+|fast/\S+|summary|array) }]
        if {[llength $wide]} {
            puts $f ""
            puts $f "Library-wide verdicts of the same run:"
            foreach l $wide { puts $f $l }
        }
        close $f
    }
}

# ---- the unmet list ---------------------------------------------------------------------------
set minutes [expr {([clock seconds] - $t0) / 60.0}]
if {[want unmet]} {
    set rows {}
    foreach l [split [readfile spec/unmet.tsv] \n] {
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        set parts [split $l \t]
        lappend rows [list [lindex $parts 0] [join [lrange $parts 1 end] " "]]
    }
    set limit [dict get $numbers ci minutes_max]
    if {$only eq {} && $minutes > $limit} {
        lappend rows [list S17 [format "this run took %.1f minutes, over the specification's %s" $minutes $limit]]
    }
    # S12.CLEAN36: decided by this run's cases summary; each case that is not clean is listed with its reason
    if {$case_summary eq {}} {
        lappend rows [list S12.CLEAN36 "the generated cases did not run in this run"]
    } elseif {![regexp {^GATE cases summary PASS } $case_summary]} {
        lappend rows [list S12.CLEAN36 [string range $case_summary [string length "GATE cases summary FAIL "] end]]
    }
    foreach m $case_misses { lappend rows [list S12.CLEAN36 "[lindex $m 0]: [lindex $m 1]"] }
    foreach r $rows { say "UNMET [lindex $r 0] [lindex $r 1]" }
    say "UNMET count [llength $rows]"
}
say [format "wall time %.1f minutes" $minutes]
say "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
