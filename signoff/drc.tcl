# Ixthal sign-off, DRC gate (issue item 6a).
#
# Runs the kit's KLayout DRC (libs.tech/klayout/tech/drc/run_drc.py) on one GDS and top cell in its own
# run folder, main deck plus maximal deck (all rules: the option that drops the extra rules is not given),
# deep mode, no density, and reads the
# verdict from the merged report database: the number of <item> entries, per category. The exit code of
# run_drc.py is only cross-checked against that count, never used alone.
#
#   tclsh drc.tcl run   -subject S -gds FILE.gds -top CELL -rundir DIR
#   tclsh drc.tcl judge -subject S -gds FILE.gds -top CELL -rundir DIR   (re-read an existing run folder)
#   tclsh drc.tcl array -subject S -rundir DIR -cells {NAME GDS LEF ...} -row {NAME NAME/FN ...}
#                       ?-template FILE | -height H?
# The array (array.py) holds instances of each cell's GDS: the row as given (N or FN per entry), and the
# same row flipped (FS) about each rail above and below it; the cell height, when -template or -height
# gives it, must equal every cell's LEF height.
#
# Prints `GATE drc <subject> PASS|FAIL <n> violations` (or FAIL <reason>), writes DIR/report.txt with the
# categories and their counts, and exits 0 only when the verdict is PASS. The limit (violations_max), the
# run mode and the extra arguments come from spec/numbers.json (key drc).
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::ixthal::drc {}

# The run_drc.py arguments, from numbers.json. A sign-off run is deep, without density, with the extra
# (maximal) rules: a numbers file asking otherwise stops the gate.
proc ::ixthal::drc::run_args {nums} {
    set mode [::ixthal::signoff::number $nums drc run_mode]
    set extra [::ixthal::signoff::number $nums drc extra_args]
    if {$mode ne "deep"} {
        error "numbers drc.run_mode is '$mode', the sign-off run is deep"
    }
    if {"--disable_extra_rules" in $extra} {
        error "numbers drc.extra_args holds --disable_extra_rules, which drops basic rules: not a sign-off run"
    }
    if {"--no_density" ni $extra} {
        error "numbers drc.extra_args lacks --no_density"
    }
    # Any other argument could drop rules (--no_feol, --table, --precheck_drc ...) or move the run.
    foreach a $extra {
        if {$a ne "--no_density"} {
            error "numbers drc.extra_args may not hold $a (the sign-off run takes --no_density only)"
        }
    }
    return [list --run_mode=$mode {*}$extra]
}

# Parse a report database with drc_rdb.py. Returns a dict: topcell, categories (name -> count, file order),
# undeclared (name -> count), ncat, items. Raises an error with the reason on any problem.
proc ::ixthal::drc::read_report {path} {
    set py [::ixthal::signoff::python_exe]
    set helper [file join $::ixthal::signoff::here drc_rdb.py]
    if {[catch {exec -ignorestderr $py $helper $path 2>@1} out opts]} {
        set first [lindex [split $out "\n"] 0]
        if {[string match "error *" $first]} {
            error [string range $first 6 end]
        }
        error "report reader failed: [string range $out 0 300]"
    }
    set d [dict create topcell {} categories {} undeclared {} ncat {} items {}]
    set cats {}
    set und {}
    foreach line [split $out "\n"] {
        if {$line eq ""} continue
        set w [split $line " "]
        switch -- [lindex $w 0] {
            topcell { dict set d topcell [join [lrange $w 1 end] " "] }
            category -
            undeclared {
                if {[llength $w] != 3 || ![string is integer -strict [lindex $w 2]]} {
                    error "report reader: unparsed line '$line'"
                }
                if {[lindex $w 0] eq "category"} {
                    dict set cats [lindex $w 1] [lindex $w 2]
                } else {
                    dict set und [lindex $w 1] [lindex $w 2]
                }
            }
            categories -
            items {
                if {[llength $w] != 2 || ![string is integer -strict [lindex $w 1]]} {
                    error "report reader: unparsed line '$line'"
                }
                dict set d [expr {[lindex $w 0] eq "items" ? "items" : "ncat"}] [lindex $w 1]
            }
            default { error "report reader: unparsed line '$line'" }
        }
    }
    if {[dict get $d items] eq "" || [dict get $d ncat] eq ""} {
        error "report reader: output incomplete"
    }
    dict set d categories $cats
    dict set d undeclared $und
    # The item count must equal the sum over categories: a reader that lost items is a FAIL.
    set sum 0
    dict for {k v} $cats { incr sum $v }
    dict for {k v} $und { incr sum $v }
    if {$sum != [dict get $d items]} {
        error "report reader: items [dict get $d items] but categories sum to $sum"
    }
    return $d
}

# Categories with violations, worst first (count descending, then name), as a list of {name count}.
proc ::ixthal::drc::worst_first {d} {
    set rows {}
    dict for {k v} [dict get $d categories] {
        if {$v > 0} { lappend rows [list $k $v] }
    }
    dict for {k v} [dict get $d undeclared] {
        lappend rows [list "$k(undeclared)" $v]
    }
    return [lsort -integer -decreasing -index 1 [lsort -dictionary -index 0 $rows]]
}

# Text of the per-run report file.
proc ::ixthal::drc::report_text {subject gds top d verdict figure} {
    set t "DRC report for $subject (top cell $top, layout [file normalize $gds])\n"
    append t "verdict: $verdict $figure\n"
    if {$d ne {}} {
        append t "report categories: [dict get $d ncat], items: [dict get $d items]\n"
        set rows [worst_first $d]
        append t "categories with violations: [llength $rows]\n"
        foreach r $rows {
            append t [format "  %-28s %d\n" [lindex $r 0] [lindex $r 1]]
        }
        set clean 0
        dict for {k v} [dict get $d categories] { if {$v == 0} { incr clean } }
        append t "categories with no violation: $clean\n"
    }
    return $t
}

# Judge an existing run folder. Returns {verdict figure reportdict}.
proc ::ixthal::drc::judge_run {dir gds top nums} {
    set stem [file rootname [file tail $gds]]
    set base [file join $dir ${stem}_${top}]
    set report ${base}_full.lyrdb
    set mainlog ${base}_main.log
    set maxlog ${base}_sg13g2_maximal.log
    set out [file join $dir drc.out]
    set rcfile [file join $dir drc.rc]
    set limit [::ixthal::signoff::number $nums drc violations_max]
    if {![string is integer -strict $limit] || $limit < 0} {
        return [list FAIL "numbers drc.violations_max '$limit' is not a count" {}]
    }
    # The kit's run must have finished: exit code recorded, both decks logged as run in deep mode.
    if {![file exists $rcfile]} {
        return [list FAIL "no exit code recorded ($rcfile)" {}]
    }
    set rc [string trim [::ixthal::signoff::read_file $rcfile]]
    if {![string is integer -strict $rc]} {
        return [list FAIL "run_drc.py did not exit normally ($rc)" {}]
    }
    if {![file exists $out]} {
        return [list FAIL "no run output ($out)" {}]
    }
    set outtext [::ixthal::signoff::read_file $out]
    foreach bad {"Error parsing" "generated an exception" "Traceback" "No valid DRC JSON"} {
        if {[string first $bad $outtext] >= 0} {
            return [list FAIL "run output reports '$bad'" {}]
        }
    }
    foreach {log marks} [list $mainlog {"deep mode is enabled" "KLayout DRC run for tables 'main' completed"} \
                             $maxlog {"deep mode is enabled" "KLayout DRC run for maximum ruleSet completed"}] {
        if {![file exists $log]} {
            return [list FAIL "deck log [file tail $log] missing" {}]
        }
        set lt [::ixthal::signoff::read_file $log]
        foreach m $marks {
            if {[string first $m $lt] < 0} {
                return [list FAIL "deck log [file tail $log] lacks '$m'" {}]
            }
        }
    }
    if {[catch {read_report $report} d]} {
        return [list FAIL $d {}]
    }
    if {[dict get $d topcell] ne $top} {
        return [list FAIL "report top cell '[dict get $d topcell]' is not $top" $d]
    }
    if {[dict get $d ncat] == 0} {
        return [list FAIL "report declares no rule categories" $d]
    }
    set n [dict get $d items]
    # run_drc.py exits 1 with violations and 0 without: any other combination is an undecided run.
    if {($n == 0 && $rc != 0) || ($n > 0 && $rc != 1)} {
        return [list FAIL "run_drc.py exit code $rc disagrees with $n violations in the report" $d]
    }
    set rows [worst_first $d]
    set list [join [lmap r $rows {format "%s %d" {*}$r}] ", "]
    if {$n <= $limit} {
        return [list PASS "$n violations" $d]
    }
    return [list FAIL "$n violations ($list)" $d]
}

# Run the kit's run_drc.py into a fresh run folder, then judge it.
proc ::ixthal::drc::run_one {subject gds top dir} {
    set made 0
    if {[catch {
        ::ixthal::signoff::setup_env
        set nums [::ixthal::signoff::numbers]
        set args [run_args $nums]
        set py [::ixthal::signoff::python_exe]
        ::ixthal::signoff::need_tool klayout
        set deck [::ixthal::signoff::kit_path libs.tech klayout tech drc run_drc.py]
        if {![file readable $deck]} { error "kit DRC runner $deck missing" }
        if {![file exists $gds]} { error "GDS $gds missing[::ixthal::stage::note $gds]" }
        if {[file size $gds] == 0} { error "GDS $gds is empty" }
        set dir [::ixthal::signoff::fresh_dir $dir]
        set made 1
        set gds [file normalize $gds]
        # --density_thr sets only KLayout's tiling threads (one thread: the machine is shared).
        set cmd [list $py $deck --path=$gds --topcell=$top {*}$args --density_thr=1 --run_dir=$dir]
        ::ixthal::signoff::write_file [file join $dir drc.cmd] "[join $cmd { }]\n"
        set rc [::ixthal::signoff::run_logged [file join $dir drc.out] $cmd]
        ::ixthal::signoff::write_file [file join $dir drc.rc] "$rc\n"
    } msg]} {
        # The report goes only into a run folder this gate made.
        if {$made} {
            ::ixthal::signoff::write_file [file join $dir report.txt] "DRC report for $subject\nverdict: FAIL $msg\n"
        }
        return [::ixthal::signoff::gate drc $subject FAIL $msg]
    }
    return [judge_one $subject $gds $top $dir $nums]
}

proc ::ixthal::drc::judge_one {subject gds top dir {nums {}}} {
    if {[catch {
        if {$nums eq {}} { set nums [::ixthal::signoff::numbers] }
        lassign [judge_run $dir $gds $top $nums] verdict figure d
    } msg]} {
        set verdict FAIL
        set figure $msg
        set d {}
    }
    # The report goes only into a run folder of this gate (one with its recorded exit code).
    if {[file exists [file join $dir drc.rc]]} {
        set t [report_text $subject $gds $top $d $verdict $figure]
        if {[file exists [file join $dir drc.cmd]]} {
            append t "command: [string trim [::ixthal::signoff::read_file [file join $dir drc.cmd]]]\n"
        }
        ::ixthal::signoff::write_file [file join $dir report.txt] [::ixthal::signoff::portable $t]
    }
    return [::ixthal::signoff::gate drc $subject $verdict $figure]
}

# Assemble the abutment array with array.py (instances of each cell's GDS), then run DRC on it.
proc ::ixthal::drc::array_one {subject dir cells row height} {
    set top ixthal_array
    if {[catch {
        ::ixthal::signoff::setup_env
        set py [::ixthal::signoff::python_exe]
        set dir [::ixthal::signoff::fresh_dir $dir]
        set gds [file join $dir $top.gds]
        set cmd [list $py [file join $::ixthal::signoff::here array.py] --out $gds --top $top --row [join $row " "]]
        if {[llength $cells] % 3 != 0 || [llength $cells] == 0} {
            error "-cells takes NAME GDS LEF triples"
        }
        foreach {name cgds lef} $cells {
            lappend cmd --cell $name=[file normalize $cgds],[file normalize $lef]
        }
        if {$height ne ""} { lappend cmd --height $height }
        set rc [::ixthal::signoff::run_logged [file join $dir array.out] $cmd]
        if {$rc != 0} {
            set t [string trim [::ixthal::signoff::read_file [file join $dir array.out]]]
            error "array assembly failed: [lindex [split $t "\n"] end]"
        }
    } msg]} {
        return [::ixthal::signoff::gate drc $subject FAIL $msg]
    }
    return [run_one $subject $gds $top [file join $dir drc]]
}

proc ::ixthal::drc::main {argv} {
    set mode [lindex $argv 0]
    set rest [lrange $argv 1 end]
    set subject [expr {$mode eq "array" ? "array" : "?"}]
    set i [lsearch -exact $rest -subject]
    if {$i >= 0 && $i % 2 == 0} { set subject [lindex $rest $i+1] }
    if {[catch {
        switch -- $mode {
            run - judge {
                set o [::ixthal::signoff::parse_opts $rest {subject gds top rundir}]
                set gds [::ixthal::signoff::opt $o gds]
                set top [::ixthal::signoff::opt $o top]
                set dir [::ixthal::signoff::opt $o rundir]
                set subject [expr {[dict exists $o subject] ? [dict get $o subject] : $top}]
            }
            array {
                set o [::ixthal::signoff::parse_opts $rest {subject rundir cells row height template}]
                set dir [::ixthal::signoff::opt $o rundir]
                set cells [::ixthal::signoff::opt $o cells]
                set row [::ixthal::signoff::opt $o row]
                set height [expr {[dict exists $o height] ? [dict get $o height] : ""}]
                if {$height eq "" && [dict exists $o template]} {
                    set height [::ixthal::signoff::number [::ixthal::signoff::template_values [dict get $o template]] height]
                }
                set subject [expr {[dict exists $o subject] ? [dict get $o subject] : "array"}]
            }
            default { error "usage: drc.tcl run|judge|array -option value ..." }
        }
    } msg]} {
        ::ixthal::signoff::gate drc $subject FAIL $msg
        return [::ixthal::signoff::exit_code]
    }
    switch -- $mode {
        run   { run_one $subject $gds $top $dir }
        judge { judge_one $subject $gds $top $dir }
        array { array_one $subject $dir $cells $row $height }
    }
    return [::ixthal::signoff::exit_code]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::ixthal::drc::main $::argv]
}
