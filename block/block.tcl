#!/usr/bin/env tclsh
# block.tcl - the NCL block of block/design.tcl (every characterised cell of netlist/cells.json): place and route,
# merge, and its four gates.
#
#   tclsh block/block.tcl <step> ?-option value ...?
#   steps: pnr | merge | cdl | drc | lvs | sta | sim | all (pnr, merge, then every gate)
#
# Options name inputs and outputs only (defaults in brackets; ROOT is the folder above this script):
#   -build    ROOT/build           -out   BUILD/block
#   -cells    ROOT/cells           (<dir>/<CELL>/<CELL>.lef, .cdl, .v)
#   -gds      BUILD                (<dir>/<CELL>/<CELL>.gds)
#   -lib      ROOT/lib             (<dir>/<corner lib>.lib, names from numbers.json corners)
#   -fill     FILL_1
# The block's design is always block/design.tcl's from ROOT/netlist/cells.json (pnr writes it to OUT/<top>.v), the
# numbers are always ROOT/spec/numbers.json and the tools are found on PATH: a test that needs other cells,
# limits or tools runs a copy of the repository (tests/unit/block.test).
#
# Stages: pnr and merge each delete their old outputs (and the stamps below) before they run. A stage that
# succeeds writes OUT/<stage>.done; one that fails deletes whatever it wrote and records its error in
# OUT/<stage>.failed. Each gate first reads the stamps of the stages it depends on (drc, lvs: pnr and merge;
# sta, sim: pnr) and prints FAIL "cannot run: place-and-route failed: <error>" (or merge) when one failed or
# did not finish; no file of an earlier run is judged.
#
# Gate lines: GATE block-drc <top> PASS|FAIL <n> violations; GATE block-lvs <top> PASS|FAIL <verdict>;
# GATE block-sta <corner> PASS|FAIL worst <arc> <ns> ns (one line per corner of numbers.json, also when the
# run cannot start); GATE block-sim <top> PASS|FAIL <figure>.
# Exit 0 only when every gate line printed is PASS. A missing input, tool or report is a FAIL.
package require json

set here [file dirname [file normalize [info script]]]
source [file join $here blocklib.tcl]
source [file join $here design.tcl]
source [file join $here lefinfo.tcl]
# the sign-off's DRC and LVS judges (their own main runs only when they are the script)
source [file join [file dirname $here] signoff drc.tcl]
source [file join [file dirname $here] signoff lvs.tcl]

namespace eval ::blk {
    variable verdicts {}
}

proc ::blk::gate {gate subject ok figure} {
    variable verdicts
    set v [expr {$ok ? "PASS" : "FAIL"}]
    set figure [string map {"\n" " | " "\r" ""} $figure]
    puts "GATE $gate $subject $v $figure"
    flush stdout
    lappend verdicts $v
    return $ok
}

proc ::blk::note {msg} { puts "BLOCK $msg"; flush stdout }


# Run a command with its output in logfile; returns the exit code; error when it cannot start.
interp alias {} ::blk::run {} ::ixthal::block::run
interp alias {} ::blk::readf {} ::ixthal::block::readf
interp alias {} ::blk::writef {} ::ixthal::block::writef

proc ::blk::tool {name} {
    set p [auto_execok $name]
    if {$p eq ""} { error "$name not found on PATH" }
    return [lindex $p 0]
}

proc ::blk::fresh {dir} {
    if {$dir eq "" || [file normalize $dir] eq "/"} { error "refusing run folder '$dir'" }
    file delete -force $dir
    file mkdir $dir
    return [file normalize $dir]
}

# ---- configuration --------------------------------------------------------------------------------------------------
proc ::blk::opt {opts n def} { if {[dict exists $opts $n]} { return [file normalize [dict get $opts $n]] } ; return $def }

proc ::blk::config {argv} {
    variable C
    set root [file dirname $::here]
    set C [dict create root $root]
    set opts [dict create]
    if {[llength $argv] % 2} { error "options come in -name value pairs: $argv" }
    foreach {k v} $argv {
        set n [string range $k 1 end]
        if {[string index $k 0] ne "-" || $n ni {build out cells gds lib fill}} {
            error "unknown option $k"
        }
        dict set opts $n $v
    }
    set build [opt $opts build [file join $root build]]
    dict set C build $build
    dict set C out     [opt $opts out [file join $build block]]
    dict set C cells   [opt $opts cells [file join $root cells]]
    dict set C gds     [opt $opts gds $build]
    dict set C lib     [opt $opts lib [file join $root lib]]
    dict set C numbers [file join $root spec numbers.json]
    dict set C cellsjson [file join $root netlist cells.json]
    dict set C fill    [expr {[dict exists $opts fill] ? [dict get $opts fill] : "FILL_1"}]
    set ::env(PDK) ihp-sg13g2
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { error "PDK_ROOT is not set" }
    set N [::json::json2dict [readf [dict get $C numbers]]]
    dict set C N $N
    dict set C top [::ixthal::block::num $N block name]
    # the block's design from the characterised cells of netlist/cells.json (block/design.tcl)
    set D [::ixthal::blockgen::design [::json::json2dict [readf [dict get $C cellsjson]]] [dict get $C top]]
    dict set C D $D
    dict set C masters [dict get $D masters]
    dict set C cellnames [concat [dict get $D masters] [list [dict get $C fill]]]
    dict set C inputs [dict get $D inputs]
    dict set C outputs [lmap o [dict get $D outputs] {lindex $o 0}]
    return $C
}

proc ::blk::c {k} { variable C; return [dict get $C $k] }
proc ::blk::celllef {cell} { return [file join [c cells] $cell $cell.lef] }
proc ::blk::cellcdl {cell} { return [file join [c cells] $cell $cell.cdl] }
proc ::blk::cellv {cell}   { return [file join [c cells] $cell $cell.v] }
proc ::blk::cellgds {cell} { return [file join [c gds] $cell $cell.gds] }
proc ::blk::outf {suffix}  { return [file join [c out] [c top]$suffix] }

# ---- steps ------------------------------------------------------------------------------------------------------------
# Each stage deletes its old outputs (and everything made from them) first; see ::ixthal::block::stage_end.
proc ::blk::pnr {} {
    ::ixthal::block::stage_start [c out] [c top] pnr
    set err [catch {pnr_run} e]
    ::ixthal::block::stage_end [c out] [c top] pnr [expr {$err ? $e : ""}]
    if {$err} { error $e }
}

proc ::blk::pnr_run {} {
    # the structural netlist the generator wrote from netlist/cells.json
    set netlist [writef [outf .v] [dict get [c D] verilog]]
    note "netlist $netlist: [::ixthal::blockgen::describe [c D]]"
    set lefs {}
    foreach cell [c cellnames] { lappend lefs [celllef $cell] }
    set ttlib [file join [c lib] [::ixthal::block::num [c N] corners tt lib].lib]
    foreach f [concat $lefs [list $ttlib]] { if {![file readable $f]} { error "missing input $f" } }
    set log [file join [c out] pnr.log]
    set t0 [clock milliseconds]
    set rc [run $log [list [tool openroad] -no_init -exit [file join $::here pnr.tcl]] \
                [list BLOCK_NETLIST $netlist BLOCK_CELL_LEFS $lefs BLOCK_LIB $ttlib BLOCK_FILL [c fill] \
                     BLOCK_OUT [c out]]]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    set done [regexp -line {^PNR done .*$} [readf $log] line]
    if {$rc != 0 || !$done} {
        set why [lindex [regexp -all -inline -line {^(?:PNR ERROR|\[ERROR|Error).*$} [readf $log]] 0]
        error "openroad exit $rc, [expr {$why eq "" ? "no PNR done line" : $why}], see $log"
    }
    note "pnr $line ($dt s)"
}

proc ::blk::merge {} {
    ::ixthal::block::stage_start [c out] [c top] merge
    set err [catch {
        set why [::ixthal::block::stage_error [c out] pnr]
        if {$why ne ""} { error $why }
        merge_run
    } e]
    ::ixthal::block::stage_end [c out] [c top] merge [expr {$err ? $e : ""}]
    if {$err} { error $e }
}

proc ::blk::merge_run {} {
    set lefs [list [file join [c out] tech_site.lef]]
    set gds {}
    foreach cell [c cellnames] { lappend lefs [celllef $cell]; lappend gds [cellgds $cell] }
    foreach f [concat $lefs $gds [list [outf .def]]] { if {![file readable $f]} { error "missing input $f" } }
    set log [file join [c out] merge.log]
    set rc [run $log [list [tool klayout] -b -r [file join $::here merge.py] -rd def=[outf .def] -rd top=[c top] \
                          -rd lefs=[join $lefs { }] -rd gds=[join $gds { }] -rd out=[outf .gds]]]
    set t [readf $log]
    if {$rc != 0 || ![regexp -line {^MERGE done .*$} $t line] || ![file exists [outf .gds]]} {
        error "klayout exit $rc, [lindex [regexp -all -inline -line {^MERGE ERROR.*$} $t] 0], see $log"
    }
    note $line
}

# The stages a gate reads: error (its message a gate prints) when one of them failed or did not finish.
proc ::blk::built {stages} {
    set why [::ixthal::block::stage_error [c out] $stages]
    if {$why ne ""} { error $why }
}

proc ::blk::cdl {} {
    set V [::ixthal::block::verilog_read [readf [outf _routed_pg.v]]]
    if {[dict get $V module] ne [c top]} { error "routed netlist holds [dict get $V module], not [c top]" }
    set cdls [dict create]
    foreach cell [c masters] { dict set cdls $cell [readf [cellcdl $cell]] }
    # the fill cell carries no devices: it is physical only and left out of the CDL
    set text [::ixthal::block::cdl_write $V $cdls [list [c fill]]]
    writef [outf .cdl] $text
    note "cdl [outf .cdl]"
    return [outf .cdl]
}

# DRC: the kit's run_drc.py with the sign-off's arguments (signoff/drc.tcl run_args: deep, main and maximal decks,
# no density), judged by signoff/drc.tcl judge_run (count from the report database, logs of both decks, exit code
# cross-checked).
proc ::blk::drc_gate {} {
    set top [c top]
    set N [c N]
    if {[catch {
        built {pnr merge}
        set gds [outf .gds]
        if {![file readable $gds]} { error "missing merged GDS $gds" }
        set args [::ixthal::drc::run_args $N]
        set py [::ixthal::signoff::python_exe]
        tool klayout
        set deck [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc run_drc.py]
        if {![file readable $deck]} { error "missing $deck" }
        set dir [fresh [file join [c out] drc]]
        set cmd [list $py $deck --path=$gds --topcell=$top {*}$args --density_thr=1 --run_dir=$dir]
        writef [file join $dir drc.cmd] "[join $cmd { }]\n"
        set rc [run [file join $dir drc.out] $cmd]
        writef [file join $dir drc.rc] "$rc\n"
        lassign [::ixthal::drc::judge_run $dir $gds $top $N] verdict figure d
        writef [file join $dir report.txt] [::ixthal::drc::report_text $top $gds $top $d $verdict $figure]
    } e]} {
        return [gate block-drc $top 0 "cannot run: $e"]
    }
    return [gate block-drc $top [expr {$verdict eq "PASS"}] $figure]
}

# LVS: the kit's run_lvs.py (deep, strict top-level ports) of the merged GDS against the CDL of the routed netlist;
# the verdict must be match both in the deck's log and in the LVS database's cross-reference (signoff/lvs.tcl
# log_verdict and xref_verdict). The block's port order is the routed netlist's own (no .mag to compare with).
proc ::blk::lvs_gate {} {
    set top [c top]
    if {[catch {
        built {pnr merge}
        set mode [::ixthal::block::num [c N] lvs run_mode]
        set gds [outf .gds]
        if {![file readable $gds]} { error "missing merged GDS $gds" }
        if {![file readable [outf _routed_pg.v]]} { error "missing routed netlist [outf _routed_pg.v]" }
        set cdlf [cdl]
        set py [::ixthal::signoff::python_exe]
        tool klayout
        set deck [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]
        if {![file readable $deck]} { error "missing $deck" }
        set dir [fresh [file join [c out] lvs]]
        set cmd [list $py $deck --layout=$gds --netlist=$cdlf --topcell=$top --run_mode=$mode --run_dir=$dir]
        writef [file join $dir lvs.cmd] "[join $cmd { }]\n"
        set rc [run [file join $dir lvs.out] $cmd]
        if {$rc ne "0"} { error "run_lvs.py exit code $rc" }
        set stem [file rootname [file tail $gds]]
        set klog [file join $dir $stem.log]
        if {![file readable $klog]} { error "no LVS log $klog" }
        set lv [::ixthal::lvs::log_verdict [readf $klog]]
        lassign [::ixthal::lvs::xref_verdict [file join $dir $stem.lvsdb] $top] xv xfig
        if {[string match unknown* $lv]} {
            set ok 0; set fig "log verdict $lv"
        } elseif {$lv ne $xv} {
            set ok 0; set fig "log says $lv but database says $xv ($xfig)"
        } elseif {$lv ne "match"} {
            set ok 0; set fig "netlists do not match: $xfig"
        } else {
            set ok 1; set fig "match, $xfig"
        }
    } e]} {
        return [gate block-lvs $top 0 "cannot run: $e"]
    }
    return [gate block-lvs $top $ok $fig]
}

proc ::blk::sta_gate {} {
    set top [c top]
    set N [c N]
    set corners {}
    if {[catch {
        set runs [::ixthal::block::sta_runs $N]
        set corners [lmap r $runs {lindex $r 0}]
        built pnr
        set sdc [writef [outf .sdc] [::ixthal::block::sdc_text $N]]
        set diffs [::ixthal::block::sdc_diff [readf $sdc] $N]
        if {[llength $diffs]} { error "SDC differs from numbers: [join $diffs {; }]" }
        set net [outf _routed.v]
        if {![file readable $net]} { error "missing routed netlist $net" }
        set sta [tool sta]
    } e]} {
        # one line per corner, so that no corner's line goes missing; "all" only when the corners are unknown
        if {[llength $corners] == 0} { set corners all }
        foreach corner $corners { gate block-sta $corner 0 "cannot run: $e" }
        return 0
    }
    set ok 1
    foreach r $runs {
        lassign $r corner libname rc
        if {[catch {
            set lib [file join [c lib] $libname.lib]
            if {![file readable $lib]} { error "missing Liberty $lib" }
            set spef [outf _$rc.spef]
            if {![file readable $spef]} { error "missing SPEF $spef for RC corner $rc" }
            set log [file join [c out] sta_$corner.log]
            set code [run $log [list $sta -no_init -exit [file join $::here sta.tcl]] \
                          [list STA_CORNER $corner STA_LIB $lib STA_RC $rc STA_NETLIST $net STA_TOP $top \
                               STA_SDC $sdc STA_SPEF $spef STA_INPUTS [c inputs] STA_OUTPUTS [c outputs]]]
            set R [::ixthal::block::sta_read [readf $log] $corner $libname $rc [c inputs] [c outputs]]
            if {$code != 0 && [dict get $R ok]} { dict set R ok 0; dict set R reason "sta exited $code" }
        } e]} {
            set ok [expr {[gate block-sta $corner 0 "cannot run: $e"] && $ok}]
            continue
        }
        if {[dict get $R ok]} {
            lassign [dict get $R worst] arc ns
            set ok [expr {[gate block-sta $corner 1 "worst $arc $ns ns"] && $ok}]
        } else {
            set ok [expr {[gate block-sta $corner 0 [dict get $R reason]] && $ok}]
        }
    }
    return $ok
}

proc ::blk::sim_gate {} {
    set top [c top]
    if {[catch {
        built pnr
        set N [c N]
        set seed [::ixthal::block::num $N block seed]
        set cycles [::ixthal::block::num $N block cycles]
        set net [outf _routed.v]
        if {![file readable $net]} { error "missing routed netlist $net" }
        set models {}
        foreach cell [c masters] {
            if {![file readable [cellv $cell]]} { error "missing cell model [cellv $cell]" }
            lappend models [cellv $cell]
        }
        # the fill cell's model, when the routed netlist names it
        if {[regexp "(?n)^\\s*[c fill]\\s" [readf $net]]} {
            if {![file readable [cellv [c fill]]]} { error "missing cell model [cellv [c fill]]" }
            lappend models [cellv [c fill]]
        }
        set dir [fresh [file join [c out] sim]]
        set tb [writef [file join $dir tb.v] [::ixthal::blockgen::testbench [c D]]]
        set vvp [file join $dir tb.vvp]
        set trace [file join $dir tb.trace]
        set rc [run [file join $dir iverilog.log] [list [tool iverilog] -g2012 -gspecify \
                                                      -DSEED=$seed -DCYCLES=$cycles -o $vvp $tb $net {*}$models]]
        if {$rc != 0} { error "iverilog exited $rc: [string trim [readf [file join $dir iverilog.log]]]" }
        set rc [run [file join $dir vvp.log] [list [tool vvp] -n $vvp +trace=$trace]]
        if {$rc != 0} { error "vvp exited $rc" }
        set R [::ixthal::block::sim_check [readf $trace] $cycles [c D]]
    } e]} {
        return [gate block-sim $top 0 "cannot run: $e"]
    }
    if {[dict get $R ok]} {
        set fig "[dict get $R cycles] DATA/NULL cycles (seed $seed) of [llength [dict get [c D] bits]] [dict get [c D] mode]-rail inputs"
        foreach {p n} [dict get $R moves] { append fig ", $p moved $n times" }
        dict for {g n} [dict get $R ones] { append fig ", $g 1 in $n cycles and 0 in [expr {[dict get $R cycles] - $n}]" }
        append fig ", each change after complete inputs"
        return [gate block-sim $top 1 $fig]
    }
    return [gate block-sim $top 0 [dict get $R reason]]
}

# ---- main -------------------------------------------------------------------------------------------------------------
proc ::blk::main {argv} {
    variable verdicts
    set step [lindex $argv 0]
    set steps {pnr merge cdl drc lvs sta sim all}
    if {$step ni $steps} { puts stderr "usage: block.tcl [join $steps |] ?-option value ...?"; return 2 }
    if {[catch {config [lrange $argv 1 end]} e]} {
        if {$step in {drc lvs sta sim}} { gate [dict get {drc block-drc lvs block-lvs sta block-sta sim block-sim} $step] block 0 "cannot run: $e"; return 1 }
        if {$step eq "all"} { foreach g {block-drc block-lvs block-sta block-sim} { gate $g block 0 "cannot run: $e" }; return 1 }
        puts stderr "BLOCK ERROR $e"; return 1
    }
    set t0 [clock milliseconds]
    switch -- $step {
        pnr   { if {[catch {pnr} e]} { puts stderr "BLOCK ERROR $e"; return 1 } ; return 0 }
        merge { if {[catch {merge} e]} { puts stderr "BLOCK ERROR $e"; return 1 } ; return 0 }
        cdl   { if {[catch {cdl} e]} { puts stderr "BLOCK ERROR $e"; return 1 } ; return 0 }
        drc   { drc_gate }
        lvs   { lvs_gate }
        sta   { sta_gate }
        sim   { sim_gate }
        all {
            # a failed stage is recorded in its stamp; merge and each gate then fail naming it
            if {[catch {pnr} e]} { note "place-and-route failed: $e" }
            if {[catch {merge} e]} { note "merge failed: $e" }
            drc_gate; lvs_gate; sta_gate; sim_gate
        }
    }
    note "$step [expr {([clock milliseconds] - $t0) / 1000.0}] s"
    if {[llength $verdicts] == 0} { return 1 }
    foreach v $verdicts { if {$v ne "PASS"} { return 1 } }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [::blk::main $argv]
}
