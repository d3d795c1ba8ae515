# Tests of the generated-case gate (tests/case.tcl, the runner's case verdicts and summary in
# tests/runlib.tcl) and of the per-cell report figures (runlib.tcl report_figures): the summary just
# past its limit on each side, a missing case line, a garbled case line, a second line, a case runner
# whose input is removed or garbled, and a plan file without the figures the report needs.
package require tcltest
namespace import ::tcltest::*
package require json
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests runlib.tcl]
source [file join $root tests case.tcl]
set tmp [file join $root build tests cases_unit]
file delete -force $tmp
file mkdir $tmp

proc num {args} {
    set f [open [file join $::root spec numbers.json]]; set n [::json::json2dict [read $f]]; close $f
    return [dict get $n {*}$args]
}
# 40 case ids TC01..TC40; lines: every case clean except the first `bad` ones (drc FAIL)
proc ids {} { set l {}; for {set i 1} {$i <= 40} {incr i} { lappend l [format TC%02d $i] }; return $l }
proc lines {bad} {
    set t {}
    set k 0
    foreach id [ids] {
        incr k
        if {$k <= $bad} {
            append t "GATE case-drc $id FAIL 3 violations (M1.b 3) (synthesis 1.2 s)\n"
        } else {
            append t "GATE case-drc $id PASS 0 violations (synthesis 1.2 s)\n"
        }
        append t "GATE case-lvs $id PASS match, ports A B Z VDD VSS (synthesis 1.2 s)\n"
    }
    return $t
}

# ---- the specification's figures ---------------------------------------------------------------
test spec-cases-1 {the specification's 36 of 40, and the case list it names} -body {
    list [num cases clean_min] [num cases count] [num cases functions]
} -result {36 40 tests/cases/functions/functions.json}

test spec-cases-2 {the committed case list holds 40 functions} -body {
    set f [open [file join $root [num cases functions]]]; set d [::json::json2dict [read $f]]; close $f
    llength [dict get $d functions]
} -result 40

# ---- the summary at its limit ------------------------------------------------------------------
test summary-1 {36 clean of 40 passes} -body {
    cases_summary [case_verdicts [lines 4] [ids]] 40 36
} -result {GATE cases summary PASS 36/40 clean (specification: at least 36)}

test summary-2 {35 clean of 40 fails} -body {
    cases_summary [case_verdicts [lines 5] [ids]] 40 36
} -result {GATE cases summary FAIL 35/40 clean (specification: at least 36)}

test summary-3 {the reason of a miss is the check and its figure} -body {
    dict get [case_verdicts [lines 5] [ids]] TC05
} -result {drc 3 violations (M1.b 3) (synthesis 1.2 s)}

test summary-4 {a missing case line makes that case not clean (36 lines clean otherwise: 35)} -body {
    set t [string map {"GATE case-lvs TC40 PASS match, ports A B Z VDD VSS (synthesis 1.2 s)\n" ""} [lines 4]]
    set v [case_verdicts $t [ids]]
    list [cases_summary $v 40 36] [dict get $v TC40]
} -result {{GATE cases summary FAIL 35/40 clean (specification: at least 36)} {no case-lvs line}}

test summary-5 {a case with no line at all is not clean} -body {
    set t [lines 0]
    regsub -all -line {^GATE case-\S+ TC17 .*$} $t {} t
    set v [case_verdicts $t [ids]]
    list [cases_summary $v 40 36] [dict get $v TC17]
} -result {{GATE cases summary PASS 39/40 clean (specification: at least 36)} {no case-drc line; no case-lvs line}}

test summary-6 {a garbled case line (PASS run into its figure) makes the case not clean} -body {
    set t [string map {"GATE case-drc TC40 PASS 0" "GATE case-drc TC40 PASS0"} [lines 4]]
    set v [case_verdicts $t [ids]]
    list [cases_summary $v 40 36] [dict get $v TC40]
} -result {{GATE cases summary FAIL 35/40 clean (specification: at least 36)} {unparsed line 'GATE case-drc TC40 PASS0 violations (synthesis 1.2 s)'; no case-drc line}}

test summary-7 {a verdict word that is neither PASS nor FAIL is not a pass} -body {
    set t [string map {"GATE case-lvs TC39 PASS" "GATE case-lvs TC39 pass"} [lines 0]]
    dict get [case_verdicts $t [ids]] TC39
} -result {unparsed line 'GATE case-lvs TC39 pass match, ports A B Z VDD VSS (synthesis 1.2 s)'; no case-lvs line}

test summary-8 {a second line for one check (PASS and FAIL) is not clean} -body {
    set t "[lines 0]GATE case-drc TC03 FAIL 1 violations\n"
    dict get [case_verdicts $t [ids]] TC03
} -result {2 case-drc lines}

test summary-9 {lines of a case not in the list are not counted} -body {
    set t "[lines 5]GATE case-drc TC41 PASS 0 violations\nGATE case-lvs TC41 PASS match\n"
    cases_summary [case_verdicts $t [ids]] 40 36
} -result {GATE cases summary FAIL 35/40 clean (specification: at least 36)}

test summary-10 {a list shorter than the specification's count fails even when the clean count is reached} -body {
    set l [lrange [ids] 0 38]
    cases_summary [case_verdicts [lines 0] $l] 40 36
} -result {GATE cases summary FAIL 39/39 clean (specification: at least 36); the case list holds 39 functions, the specification 40}

test summary-11 {no output at all: 0 clean} -body {
    cases_summary [case_verdicts "" [ids]] 40 36
} -result {GATE cases summary FAIL 0/40 clean (specification: at least 36)}

test summary-12 {a synthesis failure (same figure on both checks) is given once as the reason} -body {
    set t [string map {"GATE case-drc TC02 PASS 0 violations (synthesis 1.2 s)" "GATE case-drc TC02 FAIL synthesis failed after 9 s: route: contested"
                       "GATE case-lvs TC02 PASS match, ports A B Z VDD VSS (synthesis 1.2 s)" "GATE case-lvs TC02 FAIL synthesis failed after 9 s: route: contested"} [lines 0]]
    dict get [case_verdicts $t [ids]] TC02
} -result {synthesis failed after 9 s: route: contested}

# ---- tests/case.tcl: its verdict lines ---------------------------------------------------------
test verdict-1 {the sign-off script's verdict on the case is renamed} -body {
    ::ixthal::case::verdict drc TC05 "noise\nGATE drc TC05 PASS 0 violations\n" 0
} -result {{GATE case-drc TC05 PASS 0 violations}}

test verdict-2 {no verdict printed is a FAIL} -body {
    ::ixthal::case::verdict lvs TC05 "Traceback ...\n" 1
} -result {{GATE case-lvs TC05 FAIL no lvs verdict printed (exit code 1)}}

test verdict-3 {a verdict on another subject is not this case's} -body {
    ::ixthal::case::verdict drc TC05 "GATE drc TC050 PASS 0 violations\nGATE drc TH22 PASS 0 violations\n" 0
} -result {{GATE case-drc TC05 FAIL no drc verdict printed (exit code 0)}}

test verdict-4 {two verdicts for one run are a FAIL} -body {
    ::ixthal::case::verdict drc TC05 "GATE drc TC05 PASS 0 violations\nGATE drc TC05 FAIL 2 violations\n" 1
} -result {{GATE case-drc TC05 FAIL 2 drc verdicts printed for one run}}

test verdict-5 {PASS with a non-zero exit code is a FAIL} -body {
    ::ixthal::case::verdict lvs TC05 "GATE lvs TC05 PASS match\n" 1
} -result {{GATE case-lvs TC05 FAIL lvs printed PASS but exited with code 1}}

test verdict-6 {a garbled verdict line is no verdict} -body {
    ::ixthal::case::verdict drc TC05 "GATE drc TC05 PASSED 0 violations\n" 0
} -result {{GATE case-drc TC05 FAIL no drc verdict printed (exit code 0)}}

test reason-1 {the synthesiser's own error line is the reason} -body {
    ::ixthal::case::synth_reason "Magic 8.3\nIXTHAL SYNTH ERROR: plan: no placement of TC12 routed\n    while executing" "make: *** Error 1" 2 1800
} -result {plan: no placement of TC12 routed}

test reason-2 {without one, the last line of the make output that is not make's own} -body {
    ::ixthal::case::synth_reason "" "thgen: weight 0 of input B is not positive\nmake: *** \[x\] Error 1\nchild process exited abnormally" 2 1800
} -result {thgen: weight 0 of input B is not positive}

test reason-2b {with only make's own lines, make's last line} -body {
    ::ixthal::case::synth_reason "" "make: *** No rule to make target 'case-synth-TC99'.  Stop.\nchild process exited abnormally" 2 1800
} -result {make: *** No rule to make target 'case-synth-TC99'.  Stop.}

test reason-3 {a synthesis stopped by the hang guard is named as such} -body {
    list [::ixthal::case::synth_reason "" "" 124 1800] [::ixthal::case::synth_reason "" "" 137 1800]
} -result {{hang guard: synthesis did not end within 1800 s (counted as failed)} {hang guard: synthesis did not end within 1800 s (counted as failed)}}

# ---- tests/case.tcl on removed or garbled input ---------------------------------------------------
test case-run-1 {a case that is not in the case list prints FAIL on both checks} -body {
    set rc [catch {exec tclsh [file join $root tests case.tcl] TC99 2>@1} out]
    list $rc [regexp {^GATE case-drc TC99 FAIL synthesis failed after [0-9.]+ s: .*TC99} $out] \
        [regexp {\nGATE case-lvs TC99 FAIL synthesis failed} $out] [regexp -all {GATE } $out]
} -result {1 1 1 2}

# A scratch root holding the case runner and a numbers file without the hang guard, or a garbled one.
proc scratch_root {name numbers} {
    set r [file join $::tmp $name]
    file delete -force $r
    file mkdir [file join $r tests] [file join $r spec]
    file copy [file join $::root tests case.tcl] [file join $r tests case.tcl]
    set f [open [file join $r spec numbers.json] w]; puts -nonewline $f $numbers; close $f
    return $r
}
test case-run-2 {a numbers file without cases.synth_hang_guard_s: FAIL on both, nothing run} -body {
    set r [scratch_root noguard {{"cases": {"count": 40}}}]
    set rc [catch {exec tclsh [file join $r tests case.tcl] TC01 2>@1} out]
    list $rc [regexp -all {GATE case-(drc|lvs) TC01 FAIL spec/numbers.json} $out] [file exists [file join $r build]]
} -result {1 2 0}

test case-run-3 {a truncated numbers file: FAIL on both} -body {
    set f [open [file join $root spec numbers.json]]; set whole [read $f]; close $f
    set r [scratch_root truncated [string range $whole 0 [expr {[string first synth_hang_guard_s $whole] + 5}]]]
    set rc [catch {exec tclsh [file join $r tests case.tcl] TC01 2>@1} out]
    list $rc [regexp -all {GATE case-(drc|lvs) TC01 FAIL} $out]
} -result {1 2}

test case-run-4 {a hang guard of zero seconds is refused, not used} -body {
    set r [scratch_root zero {{"cases": {"synth_hang_guard_s": 0}}}]
    set rc [catch {exec tclsh [file join $r tests case.tcl] TC01 2>@1} out]
    list $rc [regexp -all {GATE case-(drc|lvs) TC01 FAIL spec/numbers.json: cases.synth_hang_guard_s '0'} $out]
} -result {1 2}

test case-run-5 {a case id make cannot carry is refused} -body {
    set rc [catch {exec tclsh [file join $root tests case.tcl] {TC 1} 2>@1} out]
    list $rc [string match usage* $out]
} -result {1 1}

# The hang guard on each side: a synthesis (here a stand-in make target) that outlasts the guard is
# stopped and counted as failed; one that ends inside it goes on to the sign-off scripts (absent from
# this scratch root, so each check FAILs with no verdict).
proc guard_root {name guard sleep} {
    set r [scratch_root $name "{\"cases\": {\"synth_hang_guard_s\": $guard}}"]
    set f [open [file join $r Makefile] w]
    puts $f "case-synth-TC01:\n\tsleep $sleep\n\tmkdir -p build/cases/TC01 && touch build/cases/TC01/TC01.gds"
    close $f
    return $r
}
test guard-1 {a synthesis that outlasts the hang guard is stopped and fails both checks} -body {
    set r [guard_root guard-past 1 4]
    set t0 [clock seconds]
    set rc [catch {exec tclsh [file join $r tests case.tcl] TC01 2>@1} out]
    list $rc [regexp -all {GATE case-(drc|lvs) TC01 FAIL synthesis failed after [0-9.]+ s: hang guard: synthesis did not end within 1 s} $out] \
        [expr {[clock seconds] - $t0 < 4}] [file exists [file join $r build cases TC01 TC01.gds]]
} -result {1 2 1 0}

test guard-2 {a synthesis that ends inside the guard goes on to DRC and LVS} -body {
    set r [guard_root guard-inside 4 1]
    set rc [catch {exec tclsh [file join $r tests case.tcl] TC01 2>@1} out]
    list $rc [regexp -all {GATE case-(drc|lvs) TC01 FAIL no (drc|lvs) verdict printed} $out]
} -result {1 2}

# ---- the runner's cases phase (tests/runlib.tcl case_list, cases_result, unmet_rows) ----------------
# Three cases whose stand-in output is: TC01 clean, TC02 a DRC failure, TC03 nothing. The runner reads
# the case list with case_list, judges the cases' output with cases_result and prints unmet_rows as
# UNMET lines; these are the procedures it calls.
proc case_root {name} {
    set r [file join $::tmp $name]
    file delete -force $r
    file mkdir $r
    set f [open [file join $r f.json] w]
    puts $f {{"functions": [{"id": "TC01"}, {"id": "TC02"}, {"id": "TC03"}]}}
    close $f
    return $r
}
set case_out "GATE case-drc TC01 PASS 0 violations\nGATE case-lvs TC01 PASS match\nGATE case-drc TC02 FAIL 3 violations (M1.b 3)\nGATE case-lvs TC02 PASS match\n"
proc run_cases {r numbers} {
    lassign [case_list $numbers $r] ids problem
    lassign [cases_result $::case_out $ids $numbers $problem] summary misses
    set unmet [lmap row [unmet_rows {} 1.0 60 $summary $misses] {join $row " "}]
    list $ids $summary $unmet
}
test runner-cases-1 {one clean of three with the specification at 2: the summary fails, the misses are listed} -body {
    run_cases [case_root rc-fail] {cases {functions f.json count 3 clean_min 2}}
} -result {{TC01 TC02 TC03} {GATE cases summary FAIL 1/3 clean (specification: at least 2)} {{S12.CLEAN36 1/3 clean (specification: at least 2)} {S12.CLEAN36 TC02: drc 3 violations (M1.b 3)} {S12.CLEAN36 TC03: no case-drc line; no case-lvs line}}}

test runner-cases-2 {the same output with the specification at 1: the summary passes, the misses are still listed} -body {
    run_cases [case_root rc-pass] {cases {functions f.json count 3 clean_min 1}}
} -result {{TC01 TC02 TC03} {GATE cases summary PASS 1/3 clean (specification: at least 1)} {{S12.CLEAN36 TC02: drc 3 violations (M1.b 3)} {S12.CLEAN36 TC03: no case-drc line; no case-lvs line}}}

test runner-cases-3 {a numbers file without the cases key: no case, the summary fails} -body {
    lassign [run_cases [case_root rc-nonumbers] {ci {minutes_max 60}}] ids summary unmet
    list $ids [regexp {^GATE cases summary FAIL 0/0 clean; case list: } $summary] [lindex $unmet 0]
} -result {{} 1 {S12.CLEAN36 0/0 clean; case list: key "cases" not known in dictionary}}

test runner-cases-4 {a case list that cannot be read: the summary fails, naming the file} -body {
    lassign [run_cases [case_root rc-nolist] {cases {functions missing.json count 3 clean_min 1}}] ids summary
    list $ids [regexp {^GATE cases summary FAIL 0/0 clean; case list: .*missing.json} $summary]
} -result {{} 1}

test runner-cases-5 {the runner takes no option that skips a phase} -body {
    set rc [catch {exec tclsh [file join $root tests run.tcl] -only cases 2>@1} out]
    list $rc [lindex [split $out \n] 0]
} -result {1 {run.tcl: unknown option -only}}

# ---- per-cell report figures ---------------------------------------------------------------------
set plan "cell TH22\nsites 10\nlower_bound_sites 9\nlower_bound_um 4.32\npin A column 4 row 7\n"
test report-1 {a plan with the three figures and a time passes} -body {
    report_figures $plan 1 "12.345\n"
} -result {1 {sites 10 lower_bound_sites 9 lower_bound_um 4.32 seconds 12.345} {}}

test report-2 {a lower bound equal to the width passes; one site above it fails} -body {
    list [lindex [report_figures [string map {"lower_bound_sites 9" "lower_bound_sites 10"} $plan] 1 1.0] 0] \
         [report_figures [string map {"lower_bound_sites 9" "lower_bound_sites 11"} $plan] 1 1.0]
} -result {1 {0 {sites 10 lower_bound_sites 11 lower_bound_um 4.32 seconds 1.0} {{lower bound 11 sites is above the width 10 sites}}}}

test report-3 {no plan file: every plan figure missing, FAIL} -body {
    report_figures "" 0 "1.5"
} -result {0 {sites missing lower_bound_sites missing lower_bound_um missing seconds 1.5} {{no plan file}}}

test report-4 {the old plan form (no lower bound lines) prints missing and fails} -body {
    report_figures "cell TH22 sites 16 width 7.680\nnmos_chains 1 {VSS MN1 n3}\n" 1 "1.1"
} -result {0 {sites missing lower_bound_sites missing lower_bound_um missing seconds 1.1} {{plan has no sites} {plan has no lower_bound_sites} {plan has no lower_bound_um}}}

test report-5 {a plan line that is not key and value fails, naming it} -body {
    lindex [report_figures "sites 10\nlower_bound_sites\n" 1 "1.1"] 2
} -result {{plan file: line 2 is not 'key value': 'lower_bound_sites'}}

test report-6 {a figure given twice fails} -body {
    lindex [report_figures "$plan\nsites 12\n" 1 "1.1"] 2
} -result {{plan has 2 lines sites}}

test report-7 {figures that are not numbers fail} -body {
    lindex [report_figures "sites 10.5\nlower_bound_sites 0\nlower_bound_um -1\n" 1 "1.1"] 2
} -result {{plan sites '10.5' is not a positive whole number} {plan lower_bound_sites '0' is not a positive whole number} {plan lower_bound_um '-1' is not a positive number}}

test report-8 {no synthesis time, or a garbled one, fails} -body {
    list [lindex [report_figures $plan 1 ""] 2] [lindex [report_figures $plan 1 "12.3s"] 2]
} -result {{{no synthesis time (synth.seconds)}} {{synthesis time '12.3s' is not a number of seconds}}}

test report-9 {the report gate's figure: each value with its unit, or missing} -body {
    list [report_summary [lindex [report_figures $plan 1 "12.345"] 1]] \
         [report_summary [lindex [report_figures "" 0 ""] 1]]
} -result {{width 10 sites, lower bound 9 sites (4.32 um), synthesis 12.345 s} {width missing, lower bound missing, synthesis missing}}

cleanupTests
