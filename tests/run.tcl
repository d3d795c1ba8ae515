# Ixthal test runner: the README's test command (`make test`) and what .ci/run calls.
#
#   tclsh tests/run.tcl ?-jobs N? ?-only PHASE,...?
#
# Phases, in this order (the central cell first, then the block, then the planted faults):
#   build   snapshot of the committed views (build/committed/), then `make` regenerates everything
#   cell    the sign-off gates of the cells (tests/gates.tcl lists them)
#   unit    the tcltest files tests/unit/*.test
#   block   the block gates
#   faults  every planted fault of spec/numbers.json on a copy of the repository
#   unmet   the unmet list (spec/unmet.tsv and figures of this run not met)
# Prints `GATE ...`, `FAULT ...`, `TEST ...` and `UNMET ...` lines and ends with `N passed, N failed`.
# Exit code 0 only when nothing failed. A gate that prints no verdict, exits non-zero without a FAIL
# line, or does not end within its limit of the job pool counts as FAIL.
package require json

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set ::env(PDK) ihp-sg13g2
set jobs 6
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
if {[want build]} {
    # the committed views, as they were before this run regenerated them (make snapshot)
    set r [pool_run 1 [list [list make $root "make snapshot && make -j4 all"]]]
    lassign [dict get $r make] rc of
    # verdicts printed while building (the extraction's)
    foreach l [split [readfile $of] \n] {
        if {[regexp {^GATE \S+ \S+ (PASS|FAIL)( |$)} $l]} { count_gate $l }
    }
    if {$rc == 0} {
        count_gate "GATE build all PASS make regenerated every cell and view"
    } else {
        count_gate "GATE build all FAIL make exit code $rc (see build/tests/make.out)"
        puts [join [lrange [split [readfile $of] \n] end-20 end] \n]
    }
}

# ---- gates ------------------------------------------------------------------------------------
proc run_gates {phase list} {
    set cmds {}
    foreach g $list {
        lassign $g name cmd
        lappend cmds [list $name $::root $cmd]
    }
    set r [pool_run $::jobs $cmds]
    foreach g $list {
        lassign $g name cmd
        lassign [dict get $r $name] rc of
        foreach l [gate_lines [readfile $of] $rc $name] { count_gate $l }
    }
}
if {[want cell]} { run_gates cell $cell_gates }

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
    foreach r $rows { say "UNMET [lindex $r 0] [lindex $r 1]" }
    say "UNMET count [llength $rows]"
}
# ---- per-cell reports (build/reports/<CELL>.txt; `make reports` copies them beside the cells) ---
if {$only eq {}} {
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set dirty [expr {[string trim [exec git -C $root status --porcelain --untracked-files=no]] ne "" ? " (with uncommitted changes)" : ""}]
    set cells [dict keys [dict get [::json::json2dict [readfile netlist/cells.json]] cells]]
    file mkdir [file join $root build reports]
    foreach cell $cells {
        set lines [lsearch -all -inline -regexp $::all_gates "^GATE \\S+ ${cell}(/\\S+)? "]
        set f [open [file join $root build reports $cell.txt] w]
        puts $f "Ixthal report of $cell"
        puts $f "Made by `make test` (tests/run.tcl) at commit $commit$dirty, [clock format [clock seconds] -format {%Y-%m-%d} -gmt 1]."
        puts $f "The lines are that run's verdicts on this cell, then its library-wide verdicts (per corner and"
        puts $f "the abutment array); the block, the faults and the unit tests are in the run's own output."
        set lef [file join $root cells $cell $cell.lef]
        if {[regexp {SIZE\s+(\S+)\s+BY\s+(\S+)} [readfile $lef] -> w h]} { puts $f "Size: $w x $h um (cells/$cell/$cell.lef)" }
        puts $f ""
        foreach l $lines { puts $f $l }
        set wide [lsearch -all -inline -regexp $::all_gates {^GATE (liberty\S*|anchor|drc) (tt|ss|ff|typ/\S+|slow/\S+|fast/\S+|summary|array) }]
        if {[llength $wide]} {
            puts $f ""
            puts $f "Library-wide verdicts of the same run:"
            foreach l $wide { puts $f $l }
        }
        close $f
    }
}
say [format "wall time %.1f minutes" $minutes]
say "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
