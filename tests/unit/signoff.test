# Tests of the sign-off gate wrappers (signoff/): DRC, abutment array, LVS, kit XOR, LEF check.
#
# Most cases judge small synthetic inputs from tests/fixtures/signoff/ (see the README there). The cases
# named *-kit-*, *-tool-*, xor-* and drc-array-* run the kit's tools (KLayout DRC and LVS) on cells copied
# out of the kit's standard-cell GDS into build/signoff/tests/ (test inputs only); every case runs on every
# call.
#
#   tclsh tests/unit/signoff.test
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set fix [file join $root tests fixtures signoff]
set so [file join $root signoff]
set tb [file join $root build signoff tests]
set tclsh [info nameofexecutable]

source [file join $so common.tcl]
source [file join $so drc.tcl]
source [file join $so lvs.tcl]
source [file join $so lefcheck.tcl]
::ixthal::signoff::setup_env


file delete -force $tb
file mkdir $tb

proc slurp {path} { return [::ixthal::signoff::read_file $path] }
proc spit {path text} { ::ixthal::signoff::write_file $path $text }

# Run a gate script in a child process; returns {exitcode stdout-lines}.
proc gate_run {script args} {
    global tclsh so
    set cmd [list $tclsh [file join $so $script] {*}$args]
    set rc 0
    if {[catch {exec -ignorestderr {*}$cmd 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "err"}]
    }
    return [list $rc $out]
}
proc py_run {script args} {
    global so
    set py [::ixthal::signoff::python_exe]
    set rc 0
    if {[catch {exec -ignorestderr $py [file join $so $script] {*}$args 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "err"}]
    }
    return [list $rc $out]
}
# The GATE lines of an output, each as {gate subject verdict figure}.
proc gates {out} {
    set r {}
    foreach line [split $out "\n"] {
        if {[regexp {^GATE (\S+) (\S+) (PASS|FAIL) ?(.*)$} $line -> g s v f]} { lappend r [list $g $s $v $f] }
    }
    return $r
}
# With a changed environment variable for the duration of a script.
proc with_env {name value script} {
    global env
    set had [info exists env($name)]
    if {$had} { set old $env($name) }
    if {$value eq "<unset>"} { unset -nocomplain env($name) } else { set env($name) $value }
    set code [catch {uplevel 1 $script} res opts]
    if {$had} { set env($name) $old } else { unset -nocomplain env($name) }
    return -options $opts $res
}

# An empty folder to stand for PATH (no tools), and a python3 that cannot import KLayout.
file mkdir [file join $tb emptypath]
set nokpy [file join $tb nokpy python3]
spit $nokpy "#!/bin/sh\nexec [::ixthal::signoff::python_exe] -I -S \"\$@\"\n"
file attributes $nokpy -permissions 0755
# A non-empty file that stands for a GDS where the check must stop before reading it.
spit [file join $tb some.gds] "x"

# ====================================================================================================
# Background tool runs: the kit's DRC on three test layouts, started now, at most three
# at a time, and read by the tests further down.
# ====================================================================================================
set kt [file join $tb kit]
set bg [dict create]
exec [::ixthal::signoff::python_exe] [file join $fix kitcells.py] $kt \
    sg13g2_inv_1 sg13g2_fill_1 sg13g2_fill_2 sg13g2_nand2_1 --edge sg13g2_fill_2 edgetest
set kitlef [::ixthal::signoff::kit_path libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
# LEF of the edge test cell: the kit's fill_2 macro under the test cell's name.
set in 0
set t ""
foreach line [split [slurp $kitlef] "\n"] {
    if {$line eq "MACRO sg13g2_fill_2"} { set in 1 }
    if {$in} { append t [string map {sg13g2_fill_2 edgetest} $line] "\n" }
    if {$line eq "END sg13g2_fill_2"} { set in 0 }
}
spit [file join $kt edgetest.lef] "$t\nEND LIBRARY\n"
proc bg_start {name args} {
    global tclsh so bg
    dict set bg $name [open |[list $tclsh [file join $so drc.tcl] {*}$args 2>@1] r]
}
proc bg_wait {name} {
    global bg
    set ch [dict get $bg $name]
    set out [read $ch]
    set rc 0
    if {[catch {close $ch} msg opts]} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "err"}]
    }
    return [list $rc $out]
}
bg_start edgecell run -subject edgetest -gds [file join $kt edgetest.gds] -top edgetest \
    -rundir [file join $tb drc_edgecell]
bg_start edgearray array -subject edgearray -rundir [file join $tb array_edge] \
    -cells [list edgetest [file join $kt edgetest.gds] [file join $kt edgetest.lef]] \
    -row {edgetest edgetest/FN}
bg_start kitarray array -subject kitarray -rundir [file join $tb array_kit] \
    -cells [list sg13g2_inv_1 [file join $kt sg13g2_inv_1.gds] $kitlef \
                 sg13g2_fill_1 [file join $kt sg13g2_fill_1.gds] $kitlef] \
    -row {sg13g2_inv_1 sg13g2_fill_1 sg13g2_inv_1/FN} -height 3.78

# ====================================================================================================
# Shared gate procedures
# ====================================================================================================
test common-exit-1 {no verdict printed is a failure} -body {
    ::ixthal::signoff::reset
    ::ixthal::signoff::exit_code
} -result 1
test common-exit-2 {one FAIL among PASSes fails the gate, in any position} -body {
    set r {}
    foreach seq {{PASS PASS FAIL} {FAIL PASS PASS} {PASS FAIL PASS} {PASS PASS PASS}} {
        ::ixthal::signoff::reset
        set ::ixthal::signoff::verdicts $seq
        lappend r [::ixthal::signoff::exit_code]
    }
    ::ixthal::signoff::reset
    set r
} -result {1 1 1 0}
test common-opts-1 {an unknown option is refused} -body {
    list [catch {::ixthal::signoff::parse_opts {-gds a -bogus b} {gds}} m] $m
} -match glob -result {1 {unknown option '-bogus'*}}

# ====================================================================================================
# DRC: verdict from synthetic run folders
# ====================================================================================================
# A run folder as run_drc.py leaves it, for layout cellx.gds and top cell cellx.
proc drc_folder {name args} {
    global tb fix
    set o [dict merge [dict create report drc_clean.lyrdb.xml rc 0 main drc_main.log.txt \
                           max drc_maximal.log.txt out drc_out.txt] $args]
    set d [file join $tb drcj $name]
    file delete -force $d
    file mkdir $d
    foreach {key target} {report cellx_cellx_full.lyrdb main cellx_cellx_main.log
                          max cellx_cellx_sg13g2_maximal.log out drc.out} {
        set v [dict get $o $key]
        if {$v eq "<none>"} continue
        if {[string match "text:*" $v]} {
            spit [file join $d $target] [string range $v 5 end]
        } else {
            file copy [file join $fix $v] [file join $d $target]
        }
    }
    if {[dict get $o rc] ne "<none>"} { spit [file join $d drc.rc] "[dict get $o rc]\n" }
    return $d
}
proc drc_judge {d} {
    lrange [::ixthal::drc::judge_run $d cellx.gds cellx [::ixthal::signoff::numbers]] 0 1
}
set clean [slurp [file join $fix drc_clean.lyrdb.xml]]

test drc-judge-1 {a clean report passes with 0 violations (limit 0: at the limit)} -body {
    drc_judge [drc_folder clean]
} -result {PASS {0 violations}}
test drc-judge-2 {one violation fails (just past the limit)} -body {
    drc_judge [drc_folder one report drc_one.lyrdb.xml rc 1]
} -result {FAIL {1 violations (M1.b 1)}}
test drc-judge-3 {violations in one category among many clean ones fail, naming only that category} -body {
    set r [drc_judge [drc_folder one report drc_one.lyrdb.xml rc 1]]
    set rep [::ixthal::drc::read_report [file join $tb drcj one cellx_cellx_full.lyrdb]]
    list [lindex $r 0] [dict get $rep ncat] [::ixthal::drc::worst_first $rep]
} -result {FAIL 12 {{M1.b 1}}}
test drc-judge-4 {worst category first, in both orders of unequal counts} -body {
    set a [::ixthal::drc::read_report [file join $fix drc_order_a.lyrdb.xml]]
    set b [::ixthal::drc::read_report [file join $fix drc_order_b.lyrdb.xml]]
    list [::ixthal::drc::worst_first $a] [::ixthal::drc::worst_first $b] \
        [lindex [drc_judge [drc_folder ordb report drc_order_b.lyrdb.xml rc 1]] 1]
} -result {{{M1.a 3} {Cnt.b 1}} {{Cnt.b 3} {M1.a 1}} {4 violations (Cnt.b 3, M1.a 1)}}
test drc-judge-5 {a missing report fails} -body {
    drc_judge [drc_folder noreport report <none>]
} -match glob -result {FAIL {report * missing}}
test drc-judge-6 {an empty report fails} -body {
    drc_judge [drc_folder empty report text:]
} -match glob -result {FAIL {report * is empty}}
test drc-judge-7 {a truncated report fails} -body {
    drc_judge [drc_folder trunc report text:[string range $clean 0 [expr {[string length $clean] / 2}]]]
} -match glob -result {FAIL {report * unparsable*}}
test drc-judge-8 {an unparsable report (not XML) fails} -body {
    drc_judge [drc_folder garbled report "text:M1.b 0 violations\n"]
} -match glob -result {FAIL {report * unparsable*}}
test drc-judge-9 {a report without its items section fails} -body {
    regsub {<items>.*</items>} $clean {} noitems
    drc_judge [drc_folder noitems report text:$noitems]
} -match glob -result {FAIL {report * has no <items> section}}
test drc-judge-10 {a report that declares no rule category fails} -body {
    regsub {<categories>.*</categories>\s*<cells>} $clean {<categories></categories><cells>} nocat
    drc_judge [drc_folder nocat report text:$nocat]
} -result {FAIL {report declares no rule categories}}
test drc-judge-11 {an item without a category fails} -body {
    set one [slurp [file join $fix drc_one.lyrdb.xml]]
    drc_judge [drc_folder nocatitem rc 1 report text:[string map {<category>'M1.b'</category> {}} $one]]
} -match glob -result {FAIL {item 1 of * has no category}}
test drc-judge-12 {a report of another top cell fails} -body {
    drc_judge [drc_folder othertop report text:[string map {<top-cell>cellx</top-cell> <top-cell>celly</top-cell>} $clean]]
} -result {FAIL {report top cell 'celly' is not cellx}}
test drc-judge-13 {a missing maximal-deck log fails (the maximal deck must have run)} -body {
    drc_judge [drc_folder nomax max <none>]
} -result {FAIL {deck log cellx_cellx_sg13g2_maximal.log missing}}
test drc-judge-14 {a maximal-deck log without its completion line fails} -body {
    drc_judge [drc_folder maxcut max "text:deep mode is enabled for sg13g2_maximal runset.\n"]
} -match glob -result {FAIL {deck log cellx_cellx_sg13g2_maximal.log lacks 'KLayout DRC run for maximum ruleSet completed'}}
test drc-judge-15 {a main-deck log not in deep mode fails} -body {
    drc_judge [drc_folder flat main "text:KLayout DRC run for tables 'main' completed in 1 seconds\n"]
} -result {FAIL {deck log cellx_cellx_main.log lacks 'deep mode is enabled'}}
test drc-judge-16 {exit code 0 with a violation in the report fails (undecided)} -body {
    drc_judge [drc_folder rc0 report drc_one.lyrdb.xml rc 0]
} -result {FAIL {run_drc.py exit code 0 disagrees with 1 violations in the report}}
test drc-judge-17 {exit code 1 with a clean report fails (undecided)} -body {
    drc_judge [drc_folder rc1 rc 1]
} -result {FAIL {run_drc.py exit code 1 disagrees with 0 violations in the report}}
test drc-judge-18 {no recorded exit code fails} -body {
    drc_judge [drc_folder norc rc <none>]
} -match glob -result {FAIL {no exit code recorded*}}
test drc-judge-19 {a run whose output shows a skipped partial report fails} -body {
    drc_judge [drc_folder skipped out "text:ERROR | Error parsing 'x_main.lyrdb': no element found. Skipping.\n"]
} -result {FAIL {run output reports 'Error parsing'}}
test drc-judge-20 {the command line judge prints one GATE line and exits 1 on a FAIL, 0 on a PASS} -body {
    set d1 [drc_folder cli1 report drc_one.lyrdb.xml rc 1]
    set d0 [drc_folder cli0]
    lassign [gate_run drc.tcl judge -subject cellx -gds cellx.gds -top cellx -rundir $d1] rc1 out1
    lassign [gate_run drc.tcl judge -subject cellx -gds cellx.gds -top cellx -rundir $d0] rc0 out0
    list $rc1 [gates $out1] $rc0 [gates $out0] [file exists [file join $d1 report.txt]]
} -result {1 {{drc cellx FAIL {1 violations (M1.b 1)}}} 0 {{drc cellx PASS {0 violations}}} 1}
test drc-args-1 {numbers asking for --disable_extra_rules stop the gate} -body {
    set n [::ixthal::signoff::numbers]
    dict set n drc extra_args {--no_density --disable_extra_rules}
    list [catch {::ixthal::drc::run_args $n} m] $m
} -match glob -result {1 {*--disable_extra_rules*not a sign-off run}}
test drc-args-2 {numbers asking for flat mode stop the gate} -body {
    set n [::ixthal::signoff::numbers]
    dict set n drc run_mode flat
    list [catch {::ixthal::drc::run_args $n} m] $m
} -result {1 {numbers drc.run_mode is 'flat', the sign-off run is deep}}
test drc-args-2b {numbers with an argument that drops rules stop the gate} -body {
    set n [::ixthal::signoff::numbers]
    dict set n drc extra_args {--no_density --no_feol}
    list [catch {::ixthal::drc::run_args $n} m] $m
} -result {1 {numbers drc.extra_args may not hold --no_feol (the sign-off run takes --no_density only)}}
test drc-args-3 {the sign-off arguments: deep, no density, no --disable_extra_rules} -body {
    ::ixthal::drc::run_args [::ixthal::signoff::numbers]
} -result {--run_mode=deep --no_density}
test drc-run-1 {a missing GDS fails} -body {
    lassign [gate_run drc.tcl run -subject nogds -gds [file join $tb nothere.gds] -top x -rundir [file join $tb drc_nogds]] rc out
    list $rc [gates $out]
} -match glob -result {1 {{drc nogds FAIL {GDS * missing}}}}
test drc-run-2 {an empty GDS fails} -body {
    spit [file join $tb empty.gds] ""
    lassign [gate_run drc.tcl run -subject e -gds [file join $tb empty.gds] -top x -rundir [file join $tb drc_empty]] rc out
    list $rc [gates $out]
} -match glob -result {1 {{drc e FAIL {GDS * is empty}}}}
test drc-run-3 {klayout missing from PATH fails} -body {
    with_env PATH [file join $tb emptypath] {
        lassign [gate_run drc.tcl run -subject t -gds [file join $tb some.gds] -top x -rundir [file join $tb drc_nok]] rc out
    }
    list $rc [gates $out]
} -result {1 {{drc t FAIL {klayout not found on PATH}}}}
test drc-run-4 {no python (PYTHON_EXE unset, none on PATH) fails} -body {
    with_env PATH [file join $tb emptypath] {
        with_env PYTHON_EXE <unset> {
            lassign [gate_run drc.tcl run -subject t -gds [file join $tb some.gds] -top x -rundir [file join $tb drc_nopy]] rc out
        }
    }
    list $rc [gates $out]
} -result {1 {{drc t FAIL {python interpreter 'python3' not found (PYTHON_EXE / PATH)}}}}
test drc-run-5 {a missing option is a FAIL line, not a crash} -body {
    lassign [gate_run drc.tcl run -subject t -gds x.gds] rc out
    list $rc [gates $out]
} -result {1 {{drc t FAIL {option -top is required}}}}
test drc-array-1 {array: a cell height other than the template's fails the assembly} -body {
    lassign [gate_run drc.tcl array -subject arr -rundir [file join $tb array_h] \
                 -cells [list sg13g2_inv_1 [file join $kt sg13g2_inv_1.gds] $kitlef] -row sg13g2_inv_1 -height 5.04] rc out
    list $rc [gates $out]
} -result {1 {{drc arr FAIL {array assembly failed: array: cell height 3.78 differs from the template height 5.04}}}}
test drc-array-2 {array: a missing cell GDS fails the assembly} -body {
    lassign [gate_run drc.tcl array -subject arr -rundir [file join $tb array_nogds] \
                 -cells [list C [file join $tb nothere.gds] [file join $tb nothere.lef]] -row C] rc out
    list $rc [gates $out]
} -match glob -result {1 {{drc arr FAIL {array assembly failed: array: GDS * missing or empty}}}}
test drc-array-3 {array: a GDS boundary that disagrees with the LEF SIZE fails the assembly} -body {
    set lef [string map {{SIZE 1.44 BY 3.78} {SIZE 1.92 BY 3.78}} [slurp $kitlef]]
    spit [file join $tb wrongsize.lef] $lef
    lassign [gate_run drc.tcl array -subject arr -rundir [file join $tb array_size] \
                 -cells [list sg13g2_inv_1 [file join $kt sg13g2_inv_1.gds] [file join $tb wrongsize.lef]] -row sg13g2_inv_1] rc out
    list $rc [gates $out]
} -match glob -result {1 {{drc arr FAIL {array assembly failed: array: sg13g2_inv_1: GDS boundary * disagrees with LEF SIZE/ORIGIN *}}}}

# ====================================================================================================
# LVS: verdict parsers on synthetic logs and reader outputs, port order on synthetic .mag/.cdl
# ====================================================================================================
set lmatch [slurp [file join $fix lvs_match.log.txt]]
set lmis [slurp [file join $fix lvs_mismatch.log.txt]]
test lvs-log-1 {match log} -body { ::ixthal::lvs::log_verdict $lmatch } -result match
test lvs-log-2 {mismatch log} -body { ::ixthal::lvs::log_verdict $lmis } -result mismatch
test lvs-log-3 {a log cut before the comparison is unknown} -body {
    ::ixthal::lvs::log_verdict [string range $lmatch 0 [string first "Starting SG13G2 LVS Comparison" $lmatch]]
} -result {unknown: log holds no verdict line}
test lvs-log-4 {unknown text is unknown} -body {
    ::ixthal::lvs::log_verdict "netlists are fine\nall good, match\n"
} -result {unknown: log holds no verdict line}
test lvs-log-5 {a log with both verdict lines is unknown} -body {
    ::ixthal::lvs::log_verdict "$lmatch\n$lmis"
} -result {unknown: log holds both the match and the mismatch line}
test lvs-log-6 {a match not in strict port mode is unknown} -body {
    ::ixthal::lvs::log_verdict [string map {{Comparison in strict port mode.} {Comparison}} $lmatch]
} -result {unknown: comparison not run in strict port mode}
test lvs-log-7 {an empty log is unknown} -body { ::ixthal::lvs::log_verdict "" } -result {unknown: log holds no verdict line}
test lvs-xref-1 {all pairs Match} -body {
    ::ixthal::lvs::xref_parse "circuit TH22 TH22 Match\nsummary 1 0\n" TH22
} -result {match {1 circuit pair(s) match}}
test lvs-xref-2 {a NoMatch circuit is a mismatch} -body {
    lindex [::ixthal::lvs::xref_parse "circuit TH22 TH22 NoMatch\nitem net TH22 B B Mismatch\nsummary 1 2\n" TH22] 0
} -result mismatch
test lvs-xref-3 {MatchWithWarning is not a match} -body {
    ::ixthal::lvs::xref_parse "circuit TH22 TH22 Match\nitem device TH22 \$3 P1 MatchWithWarning\nsummary 1 1\n" TH22
} -result {mismatch {device $3/P1 MatchWithWarning}}
test lvs-xref-4 {no pair for the top circuit is a mismatch} -body {
    ::ixthal::lvs::xref_parse "circuit OTHER OTHER Match\nsummary 1 0\n" TH22
} -result {mismatch {no matched pair for top circuit TH22}}
test lvs-xref-5 {no circuit pairs is a mismatch} -body {
    ::ixthal::lvs::xref_parse "summary 0 0\n" TH22
} -result {mismatch {no circuit pairs in the database}}
test lvs-xref-6 {an unparsed reader line is an error} -body {
    list [catch {::ixthal::lvs::xref_parse "circuit TH22 TH22 Match\nhello\nsummary 1 0\n" TH22} m] $m
} -result {1 {LVS database reader: unparsed line 'hello'}}
test lvs-xref-7 {reader output without a summary is an error} -body {
    list [catch {::ixthal::lvs::xref_parse "circuit TH22 TH22 Match\n" TH22} m] $m
} -result {1 {LVS database reader: no summary line}}
test lvs-xref-8 {an unreadable database is an error} -body {
    spit [file join $tb garbled.lvsdb] "#%lvsdb-klayout\nJ(\n"
    list [catch {::ixthal::lvs::xref_verdict [file join $tb garbled.lvsdb] TH22} m] [string match "LVS database * unreadable*" $m]
} -result {1 1}

set mag [file join $fix ports_th.mag]
set cdl [file join $fix ports_th.cdl]
test lvs-ports-1 {.mag ports sorted by index; a port labelled twice counts once; plain labels ignored} -body {
    ::ixthal::lvs::mag_ports $mag
} -result {A B Z VDD VSS}
test lvs-ports-2 {CDL ports} -body { ::ixthal::lvs::cdl_ports $cdl TH22 } -result {A B Z VDD VSS}
test lvs-ports-3 {equal order passes} -body {
    lassign [gate_run lvs.tcl ports -subject TH22 -cdl $cdl -mag $mag -top TH22] rc out
    list $rc [gates $out]
} -result {0 {{lvs TH22 PASS {ports A B Z VDD VSS}}}}
test lvs-ports-4 {two inputs swapped in the .SUBCKT line fail} -body {
    spit [file join $tb swapped.cdl] [string map {{.SUBCKT TH22 A B} {.SUBCKT TH22 B A}} [slurp $cdl]]
    lassign [gate_run lvs.tcl ports -subject TH22 -cdl [file join $tb swapped.cdl] -mag $mag -top TH22] rc out
    list $rc [gates $out]
} -result {1 {{lvs TH22 FAIL {port order differs: CDL .SUBCKT B A Z VDD VSS vs layout A B Z VDD VSS}}}}
test lvs-ports-5 {output and a rail swapped fail} -body {
    spit [file join $tb swapped2.cdl] [string map {{A B Z VDD VSS} {A B VDD Z VSS}} [slurp $cdl]]
    lindex [::ixthal::lvs::port_order [file join $tb swapped2.cdl] $mag TH22] 0
} -result bad
test lvs-ports-6 {continuation lines of the .SUBCKT line are joined} -body {
    spit [file join $tb cont.cdl] [string map {{.SUBCKT TH22 A B Z VDD VSS} ".SUBCKT TH22 A B\n+ Z VDD VSS"} [slurp $cdl]]
    ::ixthal::lvs::cdl_ports [file join $tb cont.cdl] TH22
} -result {A B Z VDD VSS}
test lvs-ports-7 {a CDL without the .SUBCKT fails} -body {
    list [catch {::ixthal::lvs::cdl_ports $cdl TH23} m] $m
} -match glob -result {1 {CDL file * has no .SUBCKT TH23}}
test lvs-ports-8 {a CDL with the .SUBCKT twice fails} -body {
    spit [file join $tb twice.cdl] "[slurp $cdl]\n[slurp $cdl]"
    list [catch {::ixthal::lvs::cdl_ports [file join $tb twice.cdl] TH22} m] $m
} -match glob -result {1 {CDL file * has 2 .SUBCKT TH22 lines}}
test lvs-ports-9 {a missing .mag fails} -body {
    lassign [gate_run lvs.tcl ports -subject TH22 -cdl $cdl -mag [file join $tb none.mag] -top TH22] rc out
    list $rc [gates $out]
} -match glob -result {1 {{lvs TH22 FAIL {port order unreadable: mag file * missing}}}}
test lvs-ports-10 {an unparsable line in the labels section fails} -body {
    spit [file join $tb bad.mag] [string map {{port 2 nsew signal input} {port two nsew}} [slurp $mag]]
    list [catch {::ixthal::lvs::mag_ports [file join $tb bad.mag]} m] $m
} -match glob -result {1 {mag file * unparsed port line 'port two nsew'}}
test lvs-ports-11 {a port line with no label before it fails} -body {
    spit [file join $tb orphan.mag] [string map {"<< labels >>\n" "<< labels >>\nport 9 nsew\n"} [slurp $mag]]
    list [catch {::ixthal::lvs::mag_ports [file join $tb orphan.mag]} m] $m
} -match glob -result {1 {mag file * unparsed port line 'port 9 nsew'}}
test lvs-ports-12 {one index on two names fails} -body {
    spit [file join $tb dup.mag] [string map {{port 2 nsew signal input} {port 1 nsew signal input}} [slurp $mag]]
    list [catch {::ixthal::lvs::mag_ports [file join $tb dup.mag]} m] $m
} -match glob -result {1 {mag file *: port index 1 on both A and B}}
test lvs-ports-13 {a .mag with no ports fails} -body {
    spit [file join $tb noports.mag] "magic\ntech ihp-sg13g2\n<< labels >>\nrlabel metal1 0 0 0 0 0 A\n<< end >>\n"
    list [catch {::ixthal::lvs::mag_ports [file join $tb noports.mag]} m] $m
} -match glob -result {1 {mag file * has no ports}}
test lvs-ports-14 {a file that is not a .mag fails} -body {
    spit [file join $tb notmag.mag] "tech ihp-sg13g2\n"
    list [catch {::ixthal::lvs::mag_ports [file join $tb notmag.mag]} m] $m
} -match glob -result {1 {mag file * does not start with 'magic'}}
test lvs-judge-1 {a run folder without an exit code fails} -body {
    file mkdir [file join $tb lvsj]
    lindex [::ixthal::lvs::judge_run [file join $tb lvsj] x.gds $cdl $mag TH22] 1
} -match glob -result {no exit code recorded*}
test lvs-judge-2 {a run folder whose log is missing fails} -body {
    spit [file join $tb lvsj lvs.rc] "0\n"
    spit [file join $tb lvsj lvs.out] "\n"
    ::ixthal::lvs::judge_run [file join $tb lvsj] x.gds $cdl $mag TH22
} -result {FAIL {deck log x.log missing}}
test lvs-judge-3 {a log that says match with a missing database fails} -body {
    spit [file join $tb lvsj x.log] $lmatch
    lassign [::ixthal::lvs::judge_run [file join $tb lvsj] x.gds $cdl $mag TH22] v f
    list $v [string match "LVS database: LVS database * missing or empty" $f]
} -result {FAIL 1}
test lvs-run-1 {a missing GDS fails} -body {
    lassign [gate_run lvs.tcl run -subject TH22 -gds [file join $tb nothere.gds] -cdl $cdl -mag $mag -top TH22 \
                 -rundir [file join $tb lvs_nogds]] rc out
    list $rc [gates $out]
} -match glob -result {1 {{lvs TH22 FAIL {GDS * missing}}}}
test lvs-run-2 {klayout missing from PATH fails} -body {
    with_env PATH [file join $tb emptypath] {
        lassign [gate_run lvs.tcl run -subject TH22 -gds [file join $tb some.gds] -cdl $cdl -mag $mag -top TH22 \
                     -rundir [file join $tb lvs_nok]] rc out
    }
    list $rc [gates $out]
} -result {1 {{lvs TH22 FAIL {klayout not found on PATH}}}}

# LVS with the kit's deck on a kit cell (sg13g2_nand2_1) against the kit's CDL and edited copies.
set kcdl [slurp [::ixthal::signoff::kit_path libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl]]
regexp {\.SUBCKT sg13g2_nand2_1 .*?\.ENDS\n} $kcdl nand
spit [file join $kt nand2.cdl] $nand
spit [file join $kt nand2_w.cdl] [string map {{MP1 Y B VDD VDD sg13_lv_pmos m=1 w=1.12u} {MP1 Y B VDD VDD sg13_lv_pmos m=1 w=1.125u}} $nand]
spit [file join $kt nand2_l.cdl] [string map {{MN1 net1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n} {MN1 net1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=135.00n}} $nand]
spit [file join $kt nand2_swap.cdl] [string map {{.SUBCKT sg13g2_nand2_1 Y A B} {.SUBCKT sg13g2_nand2_1 Y B A}} $nand]
proc lvs_kit {variant} {
    global kt tb fix
    gate_run lvs.tcl run -subject $variant -gds [file join $kt sg13g2_nand2_1.gds] -cdl [file join $kt $variant.cdl] \
        -mag [file join $fix nand2_ports.mag] -top sg13g2_nand2_1 -rundir [file join $tb lvs_$variant]
}
test lvs-kit-1 {the original CDL matches} -body {
    lassign [lvs_kit nand2] rc out
    list $rc [gates $out]
} -result {0 {{lvs nand2 PASS {match, ports Y A B VDD VSS}}}}
test lvs-kit-2 {one device's W 5 nm larger fails} -body {
    lassign [lvs_kit nand2_w] rc out
    list $rc [lindex [gates $out] 0 2] [string match "netlists do not match:*" [lindex [gates $out] 0 3]]
} -result {1 FAIL 1}
test lvs-kit-3 {the edit changed exactly one W by 5 nm} -body {
    set a [split [slurp [file join $kt nand2.cdl]] "\n"]
    set b [split [slurp [file join $kt nand2_w.cdl]] "\n"]
    set d {}
    foreach x $a y $b { if {$x ne $y} { lappend d [regexp -inline {w=\S+} $x] [regexp -inline {w=\S+} $y] } }
    set d
} -result {w=1.12u w=1.125u}
test lvs-kit-4 {one device's L 5 nm larger fails} -body {
    lassign [lvs_kit nand2_l] rc out
    list $rc [lindex [gates $out] 0 2] [string match "netlists do not match:*" [lindex [gates $out] 0 3]]
} -result {1 FAIL 1}
test lvs-kit-5 {two ports swapped in the .SUBCKT line fail (the kit's deck alone matches them by name)} -body {
    lassign [lvs_kit nand2_swap] rc out
    list $rc [gates $out]
} -result {1 {{lvs nand2_swap FAIL {netlists match by name but port order differs: CDL .SUBCKT Y B A VDD VSS vs layout Y A B VDD VSS}}}}

# ====================================================================================================
# Kit XOR
# ====================================================================================================
test xor-1 {a kit cell passed in as a generated cell fails} -body {
    lassign [py_run xor.py sg13g2_inv_1=[file join $kt sg13g2_inv_1.gds]] rc out
    list $rc [gates $out]
} -result {1 {{xor sg13g2_inv_1 FAIL {equal to sg13g2_inv_1}}}}
test xor-2 {a kit cell moved and mirrored under another name fails} -body {
    set py [::ixthal::signoff::python_exe]
    spit [file join $tb mirror.py] "import klayout.db as db, sys\nly=db.Layout(); ly.read(sys.argv\[1\]); c=ly.top_cell()\nc.transform(db.Trans(db.Trans.M90, 7000, 1234)); c.name='MOVED'\nly.write(sys.argv\[2\])\n"
    exec $py [file join $tb mirror.py] [file join $kt sg13g2_nand2_1.gds] [file join $tb moved.gds]
    lassign [py_run xor.py MOVED=[file join $tb moved.gds]] rc out
    list $rc [gates $out]
} -result {1 {{xor MOVED FAIL {equal to sg13g2_nand2_1 (FN)}}}}
test xor-3 {a cell differing in one Metal1 shape passes; with a kit cell beside it the gate fails} -body {
    set py [::ixthal::signoff::python_exe]
    spit [file join $tb addm1.py] "import klayout.db as db, sys\nly=db.Layout(); ly.read(sys.argv\[1\]); c=ly.top_cell()\nc.shapes(ly.layer(8,0)).insert(db.Box(600,1900,760,2400)); c.name='CHANGED'\nly.write(sys.argv\[2\])\n"
    exec $py [file join $tb addm1.py] [file join $kt sg13g2_fill_2.gds] [file join $tb changed.gds]
    lassign [py_run xor.py CHANGED=[file join $tb changed.gds] sg13g2_fill_1=[file join $kt sg13g2_fill_1.gds]] rc out
    list $rc [lmap g [gates $out] {lrange $g 0 2}] [string match "no kit cell equal (* compared)" [lindex [gates $out] 0 3]]
} -result {1 {{xor CHANGED PASS} {xor sg13g2_fill_1 FAIL}} 1}
test xor-4 {a missing GDS fails} -body {
    lassign [py_run xor.py TH22=[file join $tb nothere.gds]] rc out
    list $rc [gates $out]
} -match glob -result {1 {{xor TH22 FAIL {GDS * missing or empty}}}}
test xor-5 {a missing kit GDS fails} -body {
    lassign [py_run xor.py --kit [file join $tb nokit.gds] TH22=[file join $tb some.gds]] rc out
    list $rc [gates $out]
} -match glob -result {1 {{xor TH22 FAIL {cannot start: kit GDS * missing or empty}}}}
test xor-6 {python without the KLayout module fails} -body {
    with_env PYTHON_EXE $nokpy {
        lassign [py_run xor.py TH22=[file join $tb some.gds]] rc out
    }
    list $rc [gates $out]
} -match glob -result {1 {{xor TH22 FAIL {cannot start: *klayout*}}}}
test xor-7 {a cell with no Activ, GatPoly or Metal1 fails (nothing to compare)} -body {
    set py [::ixthal::signoff::python_exe]
    spit [file join $tb blank.py] "import klayout.db as db, sys\nly=db.Layout(); c=ly.create_cell('BLANK'); c.shapes(ly.layer(189,4)).insert(db.Box(0,0,480,3780))\nly.write(sys.argv\[1\])\n"
    exec $py [file join $tb blank.py] [file join $tb blank.gds]
    lassign [py_run xor.py BLANK=[file join $tb blank.gds]] rc out
    list $rc [gates $out]
} -result {1 {{xor BLANK FAIL {no shapes on Activ.drawing, GatPoly.drawing, Metal1.drawing: nothing to compare}}}}

# ====================================================================================================
# LEF check on the test cell IXTEST (tests/fixtures/signoff/lefcell.py and lefcell.lef)
# ====================================================================================================
set lgds [file join $tb ixtest.gds]
exec [::ixthal::signoff::python_exe] [file join $fix lefcell.py] $lgds
set lef0 [slurp [file join $fix lefcell.lef]]
set tparams {-site IxTestSite -site_width 0.48 -height 5.04 -xpitch 0.48 -xoff 0.24 -ypitch 0.42 -yoff 0.21}
# Run the LEF check on a LEF text (written to build), with the regenerated LEF equal to it unless given.
proc lefrun {name text args} {
    global tb lgds tparams
    set o [dict merge [dict create -gds $lgds] $args]
    set f [file join $tb lef $name.lef]
    spit $f $text
    if {![dict exists $o -regen]} { dict set o -regen $f }
    lassign [gate_run lefcheck.tcl -cell IXTEST -lef $f {*}$tparams -rundir [file join $tb lef run_$name] {*}$o] rc out
    list $rc [gates $out]
}
proc lef_edit {from to} {
    global lef0
    if {[string first $from $lef0] < 0} { error "test edit: '$from' not in the LEF" }
    string map [list $from $to] $lef0
}
test lef-1 {the test cell's LEF passes} -body { lefrun ok $lef0 } \
    -result {0 {{lef IXTEST PASS {4 pins on their own metal, signal pins on track, OBS covers other metal, LEF equals regenerated}}}}
test lef-2 {a pin moved off its shape fails} -body {
    lefrun moved [lef_edit {RECT 0.140 1.960 0.340 2.760} {RECT 0.140 2.860 0.340 3.660}]
} -match glob -result {1 {{lef IXTEST FAIL {*PIN A Metal1 shape (0.140,2.860;0.340,3.660) is not on the cell's Metal1*}}}}
test lef-3 {a pin moved onto other metal of the cell fails} -body {
    lefrun moved2 [lef_edit {RECT 0.140 1.960 0.340 2.760} {RECT 0.620 2.500 0.820 3.000}]
} -match glob -result {1 {{lef IXTEST FAIL {*PIN A Metal1 shape (0.620,2.500;0.820,3.000) lies on metal of <unlabelled net>, not of A*}}}}
test lef-4 {a pin moved onto another pin's metal fails} -body {
    lefrun moved3 [lef_edit {RECT 0.140 1.960 0.340 2.760} {RECT 1.100 1.960 1.300 2.760}]
} -match glob -result {1 {{lef IXTEST FAIL {*PIN A shape overlaps PIN Z on Metal1*}}}}
# Track limits: pin A's metal and its LEF shape both moved to the edge case (GDS drawn to match).
proc lef_limit {name rect} {
    global tb fix
    set g [file join $tb lef_$name.gds]
    exec [::ixthal::signoff::python_exe] [file join $fix lefcell.py] $g {*}$rect
    lefrun $name [lef_edit {RECT 0.140 1.960 0.340 2.760} "RECT [join [lmap v $rect {format %.3f $v}] { }]"] -gds $g
}
test lef-5 {access point on the pin's edge passes (left edge at x 0.24)} -body {
    lef_limit edgex {0.24 1.96 0.34 2.76}
} -result {0 {{lef IXTEST PASS {4 pins on their own metal, signal pins on track, OBS covers other metal, LEF equals regenerated}}}}
test lef-6 {one grid step past the track fails (left edge at x 0.245)} -body {
    lef_limit pastx {0.245 1.96 0.34 2.76}
} -result {1 {{lef IXTEST FAIL {1 problem(s): PIN A has no on-track access point}}}}
test lef-7 {y: top edge on track 2.31 passes, one grid step below (2.305) fails} -body {
    list [lindex [lef_limit ony {0.14 1.96 0.34 2.31}] 1 0 2] [lindex [lef_limit pasty {0.14 1.96 0.34 2.305}] 1 0 3]
} -result {PASS {1 problem(s): PIN A has no on-track access point}}
test lef-8 {OBS missing where the cell has other metal fails} -body {
    regsub {  OBS\n.*?\n  END\n} $lef0 {} noobs
    lefrun noobs $noobs
} -match glob -result {1 {{lef IXTEST FAIL {2 problem(s): Metal1 metal not covered by PIN or OBS*; Metal2 metal not covered by PIN or OBS*}}}}
test lef-9 {an unparsable line fails, naming the line} -body {
    lefrun garbled [lef_edit {    USE SIGNAL ;} {    USE SIGNAL ; PLACED}]
} -match glob -result {1 {{lef IXTEST FAIL {LEF *: line 15: unparsable '*'}}}}
test lef-10 {an unknown statement fails} -body {
    lefrun unknown [lef_edit {  SYMMETRY X Y ;} "  SYMMETRY X Y ;\n  PROPERTY foo 1 ;"]
} -match glob -result {1 {{lef IXTEST FAIL {LEF *: line 12: unknown statement in MACRO 'PROPERTY foo 1 ;'}}}}
test lef-11 {a truncated LEF fails} -body {
    lefrun trunc [string range $lef0 0 [string first "  PIN Z" $lef0]-1]
} -match glob -result {1 {{lef IXTEST FAIL {LEF *: LEF ends inside MACRO (truncated?)}}}}
test lef-12 {an empty LEF fails} -body {
    lefrun empty ""
} -match glob -result {1 {{lef IXTEST FAIL {LEF *: LEF has no END LIBRARY (truncated?)}}}}
test lef-13 {a missing LEF fails} -body {
    lassign [gate_run lefcheck.tcl -cell IXTEST -lef [file join $tb nothere.lef] -regen [file join $tb nothere.lef] \
                 -gds $lgds {*}$tparams] rc out
    list $rc [gates $out]
} -match glob -result {1 {{lef IXTEST FAIL {LEF * missing}}}}
test lef-14 {a missing GDS fails} -body {
    lefrun nogds $lef0 -gds [file join $tb nothere.gds]
} -match glob -result {1 {{lef IXTEST FAIL {GDS * missing or empty}}}}
test lef-15 {a SITE other than the template's fails} -body {
    lefrun site [lef_edit {SITE IxTestSite} {SITE CoreSite}]
} -result {1 {{lef IXTEST FAIL {1 problem(s): SITE CoreSite is not the template's IxTestSite}}}}
test lef-16 {a width that is not a whole number of sites fails} -body {
    lefrun width [lef_edit {SIZE 1.440 BY 5.040} {SIZE 1.445 BY 5.040}]
} -match glob -result {1 {{lef IXTEST FAIL {*SIZE width 1.445 is not a whole number of 0.48 um sites*prBoundary*disagrees*}}}}
test lef-17 {a height other than the template's fails} -body {
    lefrun height [lef_edit {SIZE 1.440 BY 5.040} {SIZE 1.440 BY 5.035}]
} -match glob -result {1 {{lef IXTEST FAIL {*SIZE height 5.035 is not the template height 5.04*}}}}
test lef-18 {a pin without a metal PORT shape fails} -body {
    lefrun nometal [lef_edit "      LAYER Metal1 ;\n        RECT 1.100 1.540 1.300 3.220 ;" "      LAYER GatPoly ;\n        RECT 1.100 1.540 1.300 3.220 ;"]
} -match glob -result {1 {{lef IXTEST FAIL {*PIN Z has no PORT shape on Metal1 or Metal2*}}}}
test lef-19 {a rail that does not span the cell fails} -body {
    lefrun rail [lef_edit {RECT 0.000 4.820 1.440 5.260} {RECT 0.000 4.820 1.000 5.260}]
} -match glob -result {1 {{lef IXTEST FAIL {*PIN VDD has no Metal1 rail across the cell width*}}}}
test lef-20 {a committed LEF that differs from the regenerated one fails} -body {
    spit [file join $tb lef regen_diff.lef] [lef_edit {DIRECTION OUTPUT} {DIRECTION INOUT}]
    lefrun regendiff $lef0 -regen [file join $tb lef regen_diff.lef]
} -result {1 {{lef IXTEST FAIL {1 problem(s): committed LEF differs from the regenerated one at line 22 ('DIRECTION OUTPUT ;' vs 'DIRECTION INOUT ;')}}}}
test lef-21 {only the first line, a comment in both, may differ} -body {
    spit [file join $tb lef regen_hdr.lef] [lef_edit {# IXTEST: test cell} {# regenerated header}]
    spit [file join $tb lef regen_hdr2.lef] [string map {"VERSION 5.7 ;" "VERSION 5.8 ;"} [lef_edit {# IXTEST: test cell} {# regenerated header}]]
    list [lindex [lefrun regenhdr $lef0 -regen [file join $tb lef regen_hdr.lef]] 1 0 2] \
         [lindex [lefrun regenhdr2 $lef0 -regen [file join $tb lef regen_hdr2.lef]] 1 0 2]
} -result {PASS FAIL}
test lef-22 {a missing regenerated LEF fails} -body {
    lefrun noregen $lef0 -regen [file join $tb lef nothere.lef]
} -match glob -result {1 {{lef IXTEST FAIL {1 problem(s): regenerated LEF * missing}}}}
test lef-23 {python without the KLayout module fails} -body {
    with_env PYTHON_EXE $nokpy { lefrun nokpy $lef0 }
} -match glob -result {1 {{lef IXTEST FAIL {cannot start: *}}}}
test lef-24 {a template value given by neither option nor template fails} -body {
    lassign [gate_run lefcheck.tcl -cell IXTEST -lef [file join $fix lefcell.lef] -regen [file join $fix lefcell.lef] \
                 -gds $lgds -site IxTestSite -site_width 0.48 -height 5.04 -xpitch 0.48 -ypitch 0.42 -yoff 0.21] rc out
    list $rc [gates $out]
} -result {1 {{lef IXTEST FAIL {template value xoff unknown: give -xoff, or -template with a template that sets it}}}}
test lef-25 {a GDS pin label with no LEF pin fails} -body {
    regsub {  PIN Z\n.*?  END Z\n} $lef0 {} noz
    set noz [string map {"LAYER Metal1 ;\n      RECT 0.620" "LAYER Metal1 ;\n      RECT 1.100 1.540 1.300 3.220 ;\n      RECT 0.620"} $noz]
    lefrun noz $noz
} -match glob -result {1 {{lef IXTEST FAIL {1 problem(s): GDS pin label Z on Metal1 has no LEF PIN}}}}
test lef-26 {the track check, unit cases in both orders of the edges} -body {
    set p [dict create xpitch 0.48 xoff 0.24 ypitch 0.42 yoff 0.21]
    list [::ixthal::lef::has_access {0.24 0.21 0.24 0.21} $p] [::ixthal::lef::has_access {0.25 0.0 0.70 1.0} $p] \
         [::ixthal::lef::has_access {0.70 0.0 0.72 1.0} $p] [::ixthal::lef::has_access {-0.30 0.0 -0.24 0.3} $p]
} -result {1 0 1 1}

test lef-27 {a pin shape that covers only part of its GDS pin shape fails} -body {
    lefrun partial [lef_edit {RECT 0.140 1.960 0.340 2.760} {RECT 0.140 1.960 0.340 2.400}]
} -match glob -result {1 {{lef IXTEST FAIL {2 problem(s): GDS pin shape of A on Metal1 at (0.140,1.960;0.340,2.760) is not covered by LEF PIN A; Metal1 metal not covered*}}}}

# ====================================================================================================
# Real DRC runs started at the top
# ====================================================================================================
test drc-tool-1 {the kit's DRC on a cell that is clean alone: PASS 0 violations} -body {
    lassign [bg_wait edgecell] rc out
    list $rc [gates $out] [file exists [file join $tb drc_edgecell report.txt]]
} -result {0 {{drc edgetest PASS {0 violations}}} 1}
test drc-tool-2 {the array of that cell abutted mirrored (N | FN, rows flipped about both rails) fails} -body {
    lassign [bg_wait edgearray] rc out
    list $rc [lindex [gates $out] 0 2] [regexp {^\d+ violations \(M1.b \d+\)$} [lindex [gates $out] 0 3]]
} -result {1 FAIL 1}
test drc-tool-3 {an array of kit cells (inv | fill | inv FN, flipped rows) passes} -body {
    lassign [bg_wait kitarray] rc out
    set a [slurp [file join $tb array_kit array.out]]
    list $rc [gates $out] [regexp -all {row:} $a] [regexp {\(9 instances\)} $a]
} -result {0 {{drc kitarray PASS {0 violations}}} 3 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [expr {$failed > 0}]
}
