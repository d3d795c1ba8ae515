# Ixthal characteriser anchor (gate 6f): the characteriser run on the kit's own sg13g2_inv_1 netlist
# at the kit's typ, slow and fast corners, compared with the kit's Liberty tables.
#
#   tclsh char/anchor.tcl ?-out DIR? ?-workers N?
#
# Always the kit's sg13g2_inv_1 netlist, every anchor corner of spec/numbers.json and the characterisation
# itself: no option skips work or picks other limits (tests/unit/char.test calls ::ixthal::anchor::judge on
# result files it writes).
#
# Prints one GATE line per corner and table plus a summary line, writes DIR/report.txt, and exits
# non-zero on any FAIL or on any missing or unparsed value.
set here [file dirname [file normalize [info script]]]
source [file join $here char.tcl]
source [file join [file dirname $here] signoff liberty_read.tcl]

namespace eval ::ixthal::anchor {}

# Compare one measured 7x7 table with the kit's. Returns a dict with verdict, median and worst.
# rel: relative error |m-k|/k; a point passes when within point_rel_max or point_abs_ps_max.
proc ::ixthal::anchor::compare_table {meas kit slews loads lim} {
    set rels {}
    set worst -1.0
    set worst_at {}
    set failpts {}
    set i 0
    if {[llength $meas] != [llength $slews] || [llength $kit] != [llength $slews]} {
        return [dict create verdict FAIL reason "table has [llength $meas] measured and [llength $kit] kit rows, expected [llength $slews]" \
            median NaN worst NaN worst_at {} npass 0]
    }
    foreach mrow $meas krow $kit s $slews {
        if {[llength $mrow] != [llength $loads] || [llength $krow] != [llength $loads]} {
            return [dict create verdict FAIL reason "row $i has [llength $mrow] measured and [llength $krow] kit values" \
                median NaN worst NaN worst_at {} npass 0]
        }
        set j 0
        foreach m $mrow k $krow l $loads {
            if {![::ixthal::char::finite $m] || ![::ixthal::char::finite $k] || $k <= 0} {
                return [dict create verdict FAIL reason "unusable value at ($s,$l): measured '$m' kit '$k'" \
                    median NaN worst NaN worst_at {} npass 0]
            }
            set rel [expr {abs($m - $k) / $k}]
            set absps [expr {abs($m - $k) * 1000.0}]
            lappend rels $rel
            if {$rel > $worst} {
                set worst $rel
                set worst_at [list $s $l]
            }
            if {$rel > [dict get $lim point_rel_max] && $absps > [dict get $lim point_abs_ps_max]} {
                lappend failpts [list $s $l $rel $absps]
            }
            incr j
        }
        incr i
    }
    set med [median $rels]
    set verdict PASS
    set reason {}
    if {$med > [dict get $lim median_rel_max]} {
        set verdict FAIL
        lappend reason "median above [format %.3g [expr {100 * [dict get $lim median_rel_max]}]]%"
    }
    if {[llength $failpts]} {
        set verdict FAIL
        lappend reason "[llength $failpts] point(s) past [format %.3g [expr {100 * [dict get $lim point_rel_max]}]]% and [dict get $lim point_abs_ps_max] ps"
    }
    return [dict create verdict $verdict reason [join $reason {; }] median $med worst $worst worst_at $worst_at \
        failpts $failpts npass [expr {[llength $rels] - [llength $failpts]}]]
}

proc ::ixthal::anchor::median {xs} {
    set s [lsort -real $xs]
    set n [llength $s]
    if {$n == 0} { error "anchor: median of no values" }
    if {$n % 2} { return [lindex $s [expr {$n / 2}]] }
    return [expr {([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]]) / 2.0}]
}

proc ::ixthal::anchor::gate_line {corner tab res} {
    if {[dict get $res worst_at] eq {}} {
        return "GATE anchor $corner/$tab FAIL [dict get $res reason]"
    }
    lassign [dict get $res worst_at] s l
    set line [format "GATE anchor %s/%s %s median %.2f%% worst %.2f%% at (%s,%s)" $corner $tab \
        [dict get $res verdict] [expr {100 * [dict get $res median]}] [expr {100 * [dict get $res worst]}] $s $l]
    if {[dict get $res verdict] ne "PASS"} { append line " ([dict get $res reason])" }
    return $line
}

# Map measured arcs of the inverter onto Liberty table names.
proc ::ixthal::anchor::measured_tables {r} {
    set t {}
    foreach a [dict get $r arcs] {
        if {[dict get $a out_edge] eq "rise"} {
            dict set t cell_rise [dict get $a delay]
            dict set t rise_transition [dict get $a trans]
        } else {
            dict set t cell_fall [dict get $a delay]
            dict set t fall_transition [dict get $a trans]
        }
    }
    return $t
}

proc ::ixthal::anchor::kit_lib_path {file} {
    if {![info exists ::env(PDK_ROOT)]} { error "anchor: PDK_ROOT is not set" }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib $file]
}

proc ::ixthal::anchor::kit_netlist {} {
    if {![info exists ::env(PDK_ROOT)]} { error "anchor: PDK_ROOT is not set" }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
}

# The gate: the characteriser on the kit's netlist at every anchor corner of numbers.json, then the comparison.
proc ::ixthal::anchor::main {argv} {
    set ::env(PDK) ihp-sg13g2
    set root $::ixthal::char::root
    set opts [dict create -out [file join $root build char anchor] -workers {}]
    foreach {k v} $argv {
        if {![dict exists $opts $k]} { error "anchor: unknown option $k" }
        dict set opts $k $v
    }
    set numbers [::ixthal::char::load_numbers]
    set an [dict get $numbers anchor]
    set cname [dict get $an cell]
    set corners [dict get $an corners]
    set out [dict get $opts -out]
    file mkdir $out
    # no result of an earlier run is judged
    foreach cn [dict keys $corners] { file delete -force [file join $out $cn.json] }
    file delete -force [file join $out report.txt]
    set netlist [kit_netlist]
    lassign [::ixthal::char::normalise_netlist $netlist $cname] _ ports
    # the kit's inverter: ports Y A VDD VSS (read from its subcircuit line)
    set cell [::ixthal::char::describe_inverter $cname A Y $ports VDD VSS]
    set t0 [clock milliseconds]
    if {[catch {
        set res [::ixthal::char::characterise $cell $netlist $corners $out $numbers [dict get $opts -workers]]
        dict for {cn r} $res {
            ::ixthal::char::write_result [file join $out $cn.json] $cell $r $numbers $netlist
        }
    } cerr]} {
        # a failed characterisation fails every table of every corner, naming the error
        set why "cannot run: characterisation failed: [string map {\n { }} $cerr]"
        set lines {}
        dict for {cn corner} $corners {
            foreach tab [dict get $an tables] { lappend lines "GATE anchor $cn/$tab FAIL $why" }
        }
        lappend lines "GATE anchor summary FAIL 0 of [llength $lines] tables pass ($why)"
        foreach l $lines { puts $l }
        return 1
    }
    set tchar [expr {([clock milliseconds] - $t0) / 1000.0}]
    lassign [judge $out $numbers $netlist "Characterisation wall time: $tchar s"] rc lines
    foreach l $lines { puts $l }
    return $rc
}

# Compares the result files OUT/<corner>.json of every anchor corner with the kit's Liberty tables and writes
# OUT/report.txt (note: a line for its header). Returns {exit-code gate-lines}: one line per corner and table and
# the summary; exit code 0 only when every table of every corner passes. tests/unit/char.test runs it on result
# files it writes.
proc ::ixthal::anchor::judge {out numbers netlist {note {}}} {
    set an [dict get $numbers anchor]
    set lim [dict create median_rel_max [dict get $an median_rel_max] point_rel_max [dict get $an point_rel_max] \
        point_abs_ps_max [dict get $an point_abs_ps_max]]
    set cname [dict get $an cell]
    set corners [dict get $an corners]
    set lines {}
    set nfail 0
    set npass 0
    set slews [dict get $numbers liberty slews_ns]
    set loads [dict get $numbers liberty loads_pf]
    set extra {}
    dict for {cn corner} $corners {
        set tabs [dict get $an tables]
        if {[catch {
            set r [::ixthal::char::read_result [file join $out $cn.json]]
            set meas [measured_tables $r]
            set kitlib [kit_lib_path [dict get $corner lib]]
            set kit [::ixthal::liberty::read_cells $kitlib [list $cname]]
            ::ixthal::liberty::check_units [dict get $kit header] $kitlib
            set cg [dict get $kit cells $cname]
        } err]} {
            foreach tab $tabs {
                lappend lines "GATE anchor $cn/$tab FAIL [string map {\n { }} $err]"
                incr nfail
            }
            continue
        }
        foreach tab $tabs {
            if {[catch {
                set kt [::ixthal::liberty::arc_table $cg Y A $tab]
                if {[dict get $kt index_1] ne [lmap x $slews {expr {double($x)}}] ||
                    [dict get $kt index_2] ne [lmap x $loads {expr {double($x)}}]} {
                    error "the kit's $tab indices differ from numbers.json"
                }
                if {![dict exists $meas $tab]} { error "no measured $tab" }
                set res [compare_table [dict get $meas $tab] [dict get $kt values] $slews $loads $lim]
            } err]} {
                set res [dict create verdict FAIL reason [string map {\n { }} $err] worst_at {}]
            }
            set line [gate_line $cn $tab $res]
            lappend lines $line
            if {[dict get $res verdict] eq "PASS"} { incr npass } else { incr nfail }
        }
        # pin capacitance and leakage: reported beside the kit's, not judged; a value that cannot be read is said
        if {[catch {
            set pb {}
            foreach p [::ixthal::liberty::find_all [lindex $cg 3] group pin] {
                if {[lindex $p 2 0] eq "A"} { set pb [lindex $p 3] }
            }
            lappend extra [format "%s pin A rise_capacitance %.5f pF (kit %.5f), fall_capacitance %.5f pF (kit %.5f)" $cn \
                [dict get $r pins A rise] [::ixthal::liberty::attr $pb rise_capacitance] \
                [dict get $r pins A fall] [::ixthal::liberty::attr $pb fall_capacitance]]
            foreach l [dict get $r leakage] {
                set kv {}
                foreach lp [::ixthal::liberty::find_all [lindex $cg 3] group leakage_power] {
                    if {[::ixthal::liberty::attr [lindex $lp 3] when] eq [dict get $l when]} {
                        set kv [::ixthal::liberty::attr [lindex $lp 3] value]
                    }
                }
                lappend extra [format "%s leakage %s %.4g pW (kit %s pW)" $cn [dict get $l when] \
                    [expr {[dict get $l power_w] * 1e12}] $kv]
            }
        } err]} {
            lappend extra "$cn pin capacitance and leakage not reported: [string map {\n { }} $err]"
        }
    }
    set ntot [expr {$npass + $nfail}]
    set expected [expr {[dict size $corners] * [llength [dict get $an tables]]}]
    set summary "GATE anchor summary [expr {$nfail == 0 && $ntot == $expected ? "PASS" : "FAIL"}] $npass of $expected tables pass"
    set f [open [file join $out report.txt] w]
    puts $f "Ixthal characteriser anchor: $cname from [file tail $netlist] (the kit's netlist), characterised by char/char.tcl"
    puts $f "and compared with the kit's Liberty tables (cell_rise, cell_fall, rise_transition, fall_transition, 7x7 each)."
    puts $f "Limits (spec/numbers.json anchor): median <= [expr {100 * [dict get $lim median_rel_max]}] %, every point within [expr {100 * [dict get $lim point_rel_max]}] % or [dict get $lim point_abs_ps_max] ps."
    puts $f "Driver: inverter (m=[dict get $::ixthal::char::method driver_m]) from a linear ramp, its load tuned per point to the table slew (20-80 %)."
    puts $f "Corners: [join [lmap {k v} $corners {format "%s (%s, %s V, %s C)" $k [dict get $v models] [dict get $v vdd] [dict get $v temp]}] {, }]"
    if {$note ne {}} { puts $f $note }
    puts $f ""
    foreach l $lines { puts $f $l }
    puts $f $summary
    puts $f ""
    puts $f "Reported, not judged:"
    foreach l $extra { puts $f "  $l" }
    close $f
    return [list [expr {$nfail == 0 && $ntot == $expected ? 0 : 1}] [concat $lines [list $summary]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::ixthal::anchor::main $argv} rc]} {
        puts "GATE anchor summary FAIL [string map {\n { }} $rc]"
        exit 1
    }
    exit $rc
}
