# Ixthal sign-off, LVS gate (issue item 6b).
#
# Runs the kit's KLayout LVS (libs.tech/klayout/tech/lvs/run_lvs.py, deep mode, top-level ports compared
# strictly) of a GDS against a CDL in its own run folder. The kit's runner exits 0
# when the netlists do not match, so the verdict is read from the run, twice:
#   - the deck's log must hold "Congratulations! Netlists match." and not "Netlists don't match", and must
#     show the comparison ran in strict port mode;
#   - the LVS database's cross-reference (read with KLayout, lvs_xref.py) must hold the top circuit pair
#     and every circuit, net, device, pin and subcircuit pair with status Match.
# Anything else (no log, no database, both or neither verdict line, a warning status) is FAIL.
# The kit's deck matches top-level pins by name, so the gate also compares the CDL's .SUBCKT port order
# with the layout's port order, read from the cell's Magic .mag (port lines and their index).
#
#   tclsh lvs.tcl run   -subject S -gds FILE.gds -cdl FILE.cdl -mag FILE.mag -top CELL -rundir DIR
#   tclsh lvs.tcl judge -subject S -gds FILE.gds -cdl FILE.cdl -mag FILE.mag -top CELL -rundir DIR
#   tclsh lvs.tcl ports -subject S -cdl FILE.cdl -mag FILE.mag -top CELL     (port order only)
#
# Prints `GATE lvs <subject> PASS|FAIL <figure>` and exits 0 only on PASS.
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::ixthal::lvs {}

# ---- verdict from the deck's log -------------------------------------------------------------------
# Returns match, mismatch, or a reason text starting with "unknown:".
proc ::ixthal::lvs::log_verdict {text} {
    set ok [regexp -line {INFO : Congratulations! Netlists match\.\s*$} $text]
    set bad [regexp -line {ERROR : Netlists don't match\s*$} $text]
    if {$ok && $bad} { return "unknown: log holds both the match and the mismatch line" }
    if {$bad} { return mismatch }
    if {$ok} {
        if {![regexp -line {Starting SG13G2 LVS Comparison in strict port mode\.} $text]} {
            return "unknown: comparison not run in strict port mode"
        }
        return match
    }
    return "unknown: log holds no verdict line"
}

# ---- verdict from the LVS database ---------------------------------------------------------------
# Returns {verdict detail}: verdict match or mismatch; raises an error when the database cannot be read.
proc ::ixthal::lvs::xref_verdict {lvsdb top} {
    set py [::ixthal::signoff::python_exe]
    set helper [file join $::ixthal::signoff::here lvs_xref.py]
    if {[catch {exec -ignorestderr $py $helper $lvsdb 2>@1} out]} {
        set first [lindex [split $out "\n"] 0]
        if {[string match "error *" $first]} { error [string range $first 6 end] }
        error "LVS database reader failed: [string range $out 0 300]"
    }
    return [xref_parse $out $top]
}

proc ::ixthal::lvs::xref_parse {out top} {
    set summary {}
    set topseen 0
    set items {}
    set circuits {}
    foreach line [split $out "\n"] {
        if {$line eq ""} continue
        set w [split $line " "]
        switch -- [lindex $w 0] {
            circuit {
                if {[llength $w] != 4} { error "LVS database reader: unparsed line '$line'" }
                lassign $w - l s st
                if {$l eq $top && [string equal -nocase $s $top]} { set topseen 1 }
                if {$st ne "Match"} { lappend circuits "$l/$s $st" }
            }
            item {
                if {[llength $w] != 6} { error "LVS database reader: unparsed line '$line'" }
                lassign $w - kind c l s st
                lappend items "$kind $l/$s $st"
            }
            summary {
                if {[llength $w] != 3 || ![string is integer -strict [lindex $w 1]] ||
                    ![string is integer -strict [lindex $w 2]]} {
                    error "LVS database reader: unparsed line '$line'"
                }
                set summary [lrange $w 1 2]
            }
            default { error "LVS database reader: unparsed line '$line'" }
        }
    }
    if {$summary eq {}} { error "LVS database reader: no summary line" }
    lassign $summary ncirc nbad
    if {$ncirc == 0} { return [list mismatch "no circuit pairs in the database"] }
    if {!$topseen} { return [list mismatch "no matched pair for top circuit $top"] }
    if {$nbad > 0 || [llength $circuits] || [llength $items]} {
        set shown [lrange [concat $circuits $items] 0 5]
        set more [expr {[llength $circuits] + [llength $items] - [llength $shown]}]
        set d [join $shown "; "]
        if {$more > 0} { append d "; $more more" }
        return [list mismatch $d]
    }
    return [list match "$ncirc circuit pair(s) match"]
}

# ---- port order --------------------------------------------------------------------------------------
# Ports of a Magic .mag file, ordered by their port index. Each `port` line belongs to the label line
# just before it in the labels section. Raises an error on an unparsed line or inconsistent indices.
proc ::ixthal::lvs::mag_ports {path} {
    if {![file readable $path]} { error "mag file $path missing[::ixthal::stage::note $path]" }
    set lines [split [::ixthal::signoff::read_file $path] "\n"]
    if {[string trim [lindex $lines 0]] ne "magic"} { error "mag file $path does not start with 'magic'" }
    set section {}
    set label {}
    set byindex [dict create]
    set byname [dict create]
    set n 0
    foreach line $lines {
        incr n
        set t [string trim $line]
        if {[regexp {^<< (.*) >>$} $t -> sec]} {
            set section $sec
            set label {}
            continue
        }
        if {$section ne "labels"} continue
        if {$t eq ""} { error "mag file $path line $n: empty line in labels section" }
        if {[catch {llength $t}]} { error "mag file $path line $n: unparsed line '$t'" }
        set kw [lindex $t 0]
        switch -- $kw {
            rlabel - flabel - label {
                # The label text is the last field (rlabel layer [s] x1 y1 x2 y2 pos text;
                # flabel layer [s] x1 y1 x2 y2 pos font size rot xoff yoff text).
                set min [dict get {rlabel 7 flabel 11 label 6} $kw]
                if {[llength $t] < $min} { error "mag file $path line $n: unparsed label line '$t'" }
                set label [lindex $t end]
            }
            port {
                set idx [lindex $t 1]
                if {$label eq {} || ![string is integer -strict $idx] || $idx < 0} {
                    error "mag file $path line $n: unparsed port line '$t'"
                }
                if {[dict exists $byindex $idx] && [dict get $byindex $idx] ne $label} {
                    error "mag file $path: port index $idx on both [dict get $byindex $idx] and $label"
                }
                if {[dict exists $byname $label] && [dict get $byname $label] != $idx} {
                    error "mag file $path: port $label has indices [dict get $byname $label] and $idx"
                }
                dict set byindex $idx $label
                dict set byname $label $idx
                set label {}
            }
            default { error "mag file $path line $n: unparsed line '$t'" }
        }
    }
    if {[dict size $byindex] == 0} { error "mag file $path has no ports" }
    set out {}
    foreach idx [lsort -integer [dict keys $byindex]] {
        lappend out [dict get $byindex $idx]
    }
    return $out
}

# Ports of .SUBCKT top in a CDL file (continuation lines joined), in order.
proc ::ixthal::lvs::cdl_ports {path top} {
    if {![file readable $path]} { error "CDL file $path missing" }
    set logical {}
    foreach line [split [::ixthal::signoff::read_file $path] "\n"] {
        set line [string trimright $line "\r"]
        if {[string index $line 0] eq "+"} {
            if {![llength $logical]} { error "CDL file $path: continuation line before any statement" }
            lset logical end "[lindex $logical end] [string range $line 1 end]"
        } else {
            lappend logical $line
        }
    }
    set found {}
    foreach l $logical {
        set w [regexp -all -inline {\S+} $l]
        if {[string equal -nocase [lindex $w 0] .subckt] && [string equal -nocase [lindex $w 1] $top]} {
            lappend found [lrange $w 2 end]
        }
    }
    if {[llength $found] == 0} { error "CDL file $path has no .SUBCKT $top" }
    if {[llength $found] > 1} { error "CDL file $path has [llength $found] .SUBCKT $top lines" }
    set ports {}
    foreach p [lindex $found 0] {
        if {[string first = $p] >= 0 || [string equal -nocase $p PARAM:]} break
        if {$p in $ports} { error "CDL file $path: port $p twice in .SUBCKT $top" }
        lappend ports $p
    }
    if {![llength $ports]} { error "CDL file $path: .SUBCKT $top has no ports" }
    return $ports
}

# Returns {ok|bad figure}.
proc ::ixthal::lvs::port_order {cdl mag top} {
    set c [cdl_ports $cdl $top]
    set m [mag_ports $mag]
    if {$c eq $m} {
        return [list ok "ports [join $c { }]"]
    }
    return [list bad "port order differs: CDL .SUBCKT [join $c { }] vs layout [join $m { }]"]
}

# ---- run and judge -------------------------------------------------------------------------------
proc ::ixthal::lvs::judge_run {dir gds cdl mag top} {
    set stem [lindex [split [file tail $gds] .] 0]
    set log [file join $dir $stem.log]
    set lvsdb [file join $dir $stem.lvsdb]
    set rcfile [file join $dir lvs.rc]
    set outfile [file join $dir lvs.out]
    # Port order first: it needs no tool run and fails even where the kit's deck matches by name.
    if {[catch {port_order $cdl $mag $top} po]} {
        return [list FAIL "port order unreadable: $po"]
    }
    lassign $po pstate pfig
    if {![file exists $rcfile]} { return [list FAIL "no exit code recorded ($rcfile)"] }
    set rc [string trim [::ixthal::signoff::read_file $rcfile]]
    if {$rc ne "0"} {
        return [list FAIL "run_lvs.py exit code $rc"]
    }
    if {![file exists $outfile]} { return [list FAIL "no run output ($outfile)"] }
    set outtext [::ixthal::signoff::read_file $outfile]
    if {[regexp {\| Status\s+\| (\S+)} $outtext -> st] && $st ne "PASS"} {
        set runner "runner summary $st"
    } else {
        set runner {}
    }
    if {![file exists $log]} { return [list FAIL "deck log [file tail $log] missing"] }
    set lv [log_verdict [::ixthal::signoff::read_file $log]]
    if {[catch {xref_verdict $lvsdb $top} xv]} {
        return [list FAIL "LVS database: $xv"]
    }
    lassign $xv xstate xfig
    if {[string match unknown* $lv]} {
        return [list FAIL "log verdict $lv"]
    }
    if {$lv ne $xstate} {
        return [list FAIL "log says $lv but database says $xstate ($xfig)"]
    }
    if {$lv ne "match"} {
        return [list FAIL "netlists do not match: $xfig"]
    }
    if {$runner ne {}} {
        return [list FAIL "log and database match but $runner"]
    }
    if {$pstate ne "ok"} {
        return [list FAIL "netlists match by name but $pfig"]
    }
    return [list PASS "match, $pfig"]
}

proc ::ixthal::lvs::run_one {subject gds cdl mag top dir} {
    if {[catch {
        ::ixthal::signoff::setup_env
        set py [::ixthal::signoff::python_exe]
        ::ixthal::signoff::need_tool klayout
        set runner [::ixthal::signoff::kit_path libs.tech klayout tech lvs run_lvs.py]
        if {![file readable $runner]} { error "kit LVS runner $runner missing" }
        foreach {what f} [list GDS $gds CDL $cdl mag $mag] {
            if {![file exists $f]} { error "$what $f missing[::ixthal::stage::note $f]" }
            if {[file size $f] == 0} { error "$what $f is empty" }
        }
        set mode [::ixthal::signoff::number [::ixthal::signoff::numbers] lvs run_mode]
        if {$mode ne "deep"} { error "numbers lvs.run_mode is '$mode', the sign-off run is deep" }
        set dir [::ixthal::signoff::fresh_dir $dir]
        # Top-level ports are compared strictly: the option that ignores port mismatches is never given.
        set cmd [list $py $runner --layout=[file normalize $gds] --netlist=[file normalize $cdl] \
                     --topcell=$top --run_mode=$mode --run_dir=$dir]
        ::ixthal::signoff::write_file [file join $dir lvs.cmd] "[join $cmd { }]\n"
        set rc [::ixthal::signoff::run_logged [file join $dir lvs.out] $cmd]
        ::ixthal::signoff::write_file [file join $dir lvs.rc] "$rc\n"
    } msg]} {
        return [::ixthal::signoff::gate lvs $subject FAIL $msg]
    }
    return [judge_one $subject $gds $cdl $mag $top $dir]
}

proc ::ixthal::lvs::judge_one {subject gds cdl mag top dir} {
    if {[catch {judge_run $dir $gds $cdl $mag $top} r]} {
        set r [list FAIL $r]
    }
    lassign $r verdict figure
    # The report goes only into a run folder of this gate (one with its recorded exit code).
    if {[file exists [file join $dir lvs.rc]]} {
        set t "LVS report for $subject (top cell $top)\nlayout [file normalize $gds]\nschematic [file normalize $cdl]\nports from [file normalize $mag]\nverdict: $verdict $figure\n"
        if {[file exists [file join $dir lvs.cmd]]} {
            append t "command: [string trim [::ixthal::signoff::read_file [file join $dir lvs.cmd]]]\n"
        }
        ::ixthal::signoff::write_file [file join $dir report.txt] [::ixthal::signoff::portable $t]
    }
    return [::ixthal::signoff::gate lvs $subject $verdict $figure]
}

proc ::ixthal::lvs::main {argv} {
    set mode [lindex $argv 0]
    set rest [lrange $argv 1 end]
    set subject ?
    set i [lsearch -exact $rest -subject]
    if {$i >= 0 && $i % 2 == 0} { set subject [lindex $rest $i+1] }
    if {[catch {
        switch -- $mode {
            run - judge {
                set o [::ixthal::signoff::parse_opts $rest {subject gds cdl mag top rundir}]
                foreach k {gds cdl mag top rundir} { set $k [::ixthal::signoff::opt $o $k] }
            }
            ports {
                set o [::ixthal::signoff::parse_opts $rest {subject cdl mag top}]
                foreach k {cdl mag top} { set $k [::ixthal::signoff::opt $o $k] }
            }
            default { error "usage: lvs.tcl run|judge|ports -option value ..." }
        }
        if {$subject eq "?"} { set subject $top }
    } msg]} {
        ::ixthal::signoff::gate lvs $subject FAIL $msg
        return [::ixthal::signoff::exit_code]
    }
    switch -- $mode {
        run   { run_one $subject $gds $cdl $mag $top $rundir }
        judge { judge_one $subject $gds $cdl $mag $top $rundir }
        ports {
            if {[catch {port_order $cdl $mag $top} po]} {
                ::ixthal::signoff::gate lvs $subject FAIL "port order unreadable: $po"
            } else {
                lassign $po st fig
                ::ixthal::signoff::gate lvs $subject [expr {$st eq "ok" ? "PASS" : "FAIL"}] $fig
            }
        }
    }
    return [::ixthal::signoff::exit_code]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::ixthal::lvs::main $::argv]
}
