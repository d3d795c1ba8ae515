# One generated case (specification S12) through synthesis, the kit's DRC and the kit's LVS.
#
#   tclsh tests/case.tcl ID
#
# ID is a function of tests/cases/functions/functions.json. In the case's own run folder
# build/cases/<ID>/ (build output):
#   1. `make -s case-synth-<ID>` (tests/cases.mk): netlist/thgen.tcl writes <ID>.gnet and <ID>.cdl from
#      the function, then the synthesiser writes <ID>.mag, .lef, .gds (and synth.seconds, synth.log);
#   2. signoff/drc.tcl run: the kit's run_drc.py, main and maximal decks, deep, --no_density (run folder drc/);
#   3. signoff/lvs.tcl run: the kit's run_lvs.py against <ID>.cdl, the CDL from the equation (run folder lvs/).
# Prints exactly two verdicts, `GATE case-drc <ID> PASS|FAIL <figure>` and `GATE case-lvs <ID> PASS|FAIL
# <figure>` (the sign-off scripts' own `GATE drc`/`GATE lvs` lines, renamed), with the synthesis time
# added to each figure. A synthesis that fails prints FAIL on both with the synthesiser's error; a
# sign-off script that prints no verdict of this case, or more than one, is a FAIL.
# Hang guard: the synthesis runs under coreutils `timeout` with cases.synth_hang_guard_s of
# spec/numbers.json; a synthesis stopped by it counts as failed. It only ends a run that would
# otherwise hold a worker for good; the synthesiser's own attempts are bounded by count.
# Exits 0 only when both verdicts are PASS.
package require json

namespace eval ::ixthal::case {}

# The lines of a sign-off script's output that are its verdict on subject id, renamed to case-<check>.
# Returns a list of one line: the renamed verdict, or a FAIL naming what is wrong.
proc ::ixthal::case::verdict {check id text rc} {
    set found {}
    foreach l [split $text \n] {
        if {[regexp "^GATE $check [string map {. \\.} $id] (PASS|FAIL)( .*)?$" $l -> v fig]} {
            lappend found [list $v [string trim $fig]]
        }
    }
    if {[llength $found] == 0} {
        return [list "GATE case-$check $id FAIL no $check verdict printed (exit code $rc)"]
    }
    if {[llength $found] > 1} {
        return [list "GATE case-$check $id FAIL [llength $found] $check verdicts printed for one run"]
    }
    lassign [lindex $found 0] v fig
    if {$v eq "PASS" && $rc != 0} {
        return [list "GATE case-$check $id FAIL $check printed PASS but exited with code $rc"]
    }
    return [list [string trimright "GATE case-$check $id $v $fig"]]
}

# The synthesiser's error, from its log and the output of the make run: the synthesiser's own error
# line when there is one, else the last line of the make output that is not make's own (the netlist
# generator's refusal, for example), else make's own last line.
proc ::ixthal::case::synth_reason {log makeout rc guard} {
    if {$rc == 124 || $rc == 137} {
        return "hang guard: synthesis did not end within $guard s (counted as failed)"
    }
    if {[regexp -line {^IXTHAL SYNTH ERROR: (.*)$} $log -> err]} { return [string trim $err] }
    set last {}
    set lastmake {}
    foreach l [split $makeout \n] {
        set l [string trim $l]
        if {$l eq "" || $l eq "child process exited abnormally"} continue
        if {[string match "make*" $l]} { set lastmake $l } else { set last $l }
    }
    if {$last eq ""} { set last $lastmake }
    if {$last eq ""} { set last "make exit code $rc" }
    return $last
}

proc ::ixthal::case::readfile {path} {
    if {![file exists $path]} { return "" }
    set f [open $path]; set t [read $f]; close $f
    return $t
}

proc ::ixthal::case::main {argv} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set ::env(PDK) ihp-sg13g2
    if {[llength $argv] != 1 || ![regexp {^[A-Za-z][A-Za-z0-9_]*$} [lindex $argv 0]]} {
        puts "usage: tclsh tests/case.tcl ID"
        return 2
    }
    set id [lindex $argv 0]
    set dir [file join $root build cases $id]
    # the numbers: a missing or garbled file, or no guard, stops the case as a FAIL
    if {[catch {
        set f [open [file join $root spec numbers.json]]; set n [::json::json2dict [read $f]]; close $f
        set guard [dict get $n cases synth_hang_guard_s]
        if {![string is integer -strict $guard] || $guard <= 0} { error "cases.synth_hang_guard_s '$guard' is not a positive count of seconds" }
    } err]} {
        foreach c {drc lvs} { puts "GATE case-$c $id FAIL spec/numbers.json: $err" }
        return 1
    }
    set t0 [clock milliseconds]
    set rc [catch {exec timeout -k 10 $guard make -s -C $root case-synth-$id 2>@1} out opts]
    if {$rc} { set rc [lindex [dict get $opts -errorcode] end]; if {![string is integer -strict $rc]} { set rc 1 } }
    set secs [string trim [readfile [file join $dir synth.seconds]]]
    if {$secs eq ""} { set secs [format %.3f [expr {([clock milliseconds] - $t0) / 1000.0}]] }
    set gds [file join $dir $id.gds]
    if {$rc != 0 || ![file exists $gds]} {
        set why [synth_reason [readfile [file join $dir synth.log]] $out $rc $guard]
        foreach c {drc lvs} { puts "GATE case-$c $id FAIL synthesis failed after $secs s: [string map {\n { }} $why]" }
        return 1
    }
    set ok 1
    set runs [list \
        drc [list tclsh [file join $root signoff drc.tcl] run -subject $id -gds $gds -top $id -rundir [file join $dir drc]] \
        lvs [list tclsh [file join $root signoff lvs.tcl] run -subject $id -gds $gds -cdl [file join $dir $id.cdl] \
                 -mag [file join $dir $id.mag] -top $id -rundir [file join $dir lvs]]]
    foreach {check cmd} $runs {
        set crc [catch {exec {*}$cmd 2>@1} cout copts]
        if {$crc} {
            set code [lindex [dict get $copts -errorcode] end]
            set crc [expr {[string is integer -strict $code] ? $code : 1}]
        }
        set line [lindex [verdict $check $id $cout $crc] 0]
        if {![string match "GATE case-$check $id PASS*" $line]} { set ok 0 }
        puts "$line (synthesis $secs s)"
        flush stdout
    }
    return [expr {$ok ? 0 : 1}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::ixthal::case::main $argv} rc]} {
        set id [lindex $argv 0]
        foreach c {drc lvs} { puts "GATE case-$c $id FAIL case runner error: [string map {\n { }} $rc]" }
        exit 1
    }
    exit $rc
}
