# Tests of the project's own gates: the rule-table check (rules/check.tcl), the reproducibility and
# committed-.mag gate (synth/repro.tcl) on missing inputs, and the runner's verdict parsing
# (tests/runlib.tcl): a gate with no verdict or a crash is never a pass, and a planted fault counts as
# caught only when every named gate failed.
package require tcltest
namespace import ::tcltest::*
package require json
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests runlib.tcl]
set tmp [file join $root build tests gates_unit]
file delete -force $tmp
file mkdir $tmp
set deck [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]

proc check {args} {
    set rc [catch {exec tclsh [file join $::root rules check.tcl] {*}$args 2>@1} out]
    return [list $rc $out]
}
proc deck_copy {name edit} {
    set f [open $::deck]; set t [read $f]; close $f
    set t [{*}$edit $t]
    set p [file join $::tmp $name]
    set f [open $p w]; puts -nonewline $f $t; close $f
    return $p
}

test rules-check-1 {the deck itself passes the rule-table check} -body {
    lassign [check $deck] rc out
    list $rc [regexp {^GATE rules deck PASS 378 values} $out]
} -result {0 1}

# A copy of rules/ whose loader edits one value by one grid step, as the planted fault does.
proc edited_check {name op} {
    set r [file join $::tmp $name]
    file delete -force $r
    file mkdir $r
    file copy [file join $::root rules] [file join $r rules]
    set p [file join $r rules rules.tcl]
    set f [open $p]; set t [read $f]; close $f
    set t [string map [list {    set table [parse $path]} "    set table \[parse \$path\]\n    dict set table M1_b \[expr {\[dict get \$table M1_b\] $op \[dict get \$table grid\]}\]"] $t]
    set f [open $p w]; puts -nonewline $f $t; close $f
    set rc [catch {exec tclsh [file join $r rules check.tcl] $::deck 2>@1} out]
    return [list $rc $out]
}

test rules-check-2 {a table with one value one grid step below the deck's fails} -body {
    lassign [edited_check below -] rc out
    list $rc [regexp {FAIL 1 of 378 values differ: \{M1_b 0.175 vs deck 0.18\}} $out]
} -result {1 1}

test rules-check-3 {one step above the deck's value fails too} -body {
    lassign [edited_check above +] rc out
    list $rc [regexp {FAIL 1 of 378 values differ: \{M1_b 0.185 vs deck 0.18\}} $out]
} -result {1 1}

test rules-check-4 {a missing deck fails, naming the file} -body {
    lassign [check [file join $tmp nokit.json]] rc out
    list $rc [regexp {GATE rules deck FAIL .*nokit.json} $out]
} -result {1 1}

test rules-check-5 {a truncated deck fails} -body {
    set p [deck_copy trunc.json {apply {{t} {string range $t 0 [expr {[string length $t] / 2}]}}}]
    lassign [check $p] rc out
    list $rc [regexp {GATE rules deck FAIL} $out]
} -result {1 1}

test rules-check-6 {a deck whose values are all dropped fails} -body {
    set p [deck_copy empty.json {apply {{t} {return "{\"drc_rules\": {}}"}}}]
    lassign [check $p] rc out
    list $rc [regexp {GATE rules deck FAIL} $out]
} -result {1 1}

test rules-check-7 {without python3 on PATH the check fails, it does not pass} -body {
    set save $::env(PATH)
    set bin [file join $tmp bin]
    file mkdir $bin
    # a PATH with tclsh only
    file link -symbolic [file join $bin tclsh] [auto_execok tclsh]
    set ::env(PATH) $bin
    set rc [catch {exec [file join $bin tclsh] [file join $root rules check.tcl] $deck 2>@1} out]
    set ::env(PATH) $save
    list $rc [regexp {GATE rules deck FAIL independent parser failed} $out]
} -result {1 1}

test repro-1 {the committed-.mag gate fails when there is no snapshot of the committed views} -body {
    # run the gate's second half alone: no build/committed in a scratch root
    set r [file join $tmp root]
    file mkdir [file join $r synth] [file join $r build FILL_1]
    file copy [file join $root synth repro.tcl] [file join $r synth repro.tcl]
    set rc [catch {exec tclsh [file join $r synth repro.tcl] FILL_1 2>@1} out]
    list $rc [regexp {GATE mag FILL_1 FAIL no committed .mag snapshot} $out] [regexp {GATE repro FILL_1 FAIL} $out]
} -result {1 1 1}

# ---- runner verdicts --------------------------------------------------------------------------
test runner-1 {a gate that prints no verdict is a FAIL} -body {
    gate_lines "some output\n" 0 drc
} -result {{GATE drc - FAIL no verdict printed (exit code 0)}}

test runner-2 {a gate that exits non-zero with only PASS lines gets a FAIL} -body {
    gate_lines "GATE drc TH22 PASS 0 violations\n" 2 drc
} -result {{GATE drc TH22 PASS 0 violations} {GATE drc - FAIL exit code 2 with no FAIL verdict}}

test runner-3 {PASS lines with exit code 0 stand} -body {
    gate_lines "GATE drc TH22 PASS 0 violations\nnoise\nGATE drc FILL_1 PASS 0 violations\n" 0 drc
} -result {{GATE drc TH22 PASS 0 violations} {GATE drc FILL_1 PASS 0 violations}}

test runner-4 {a line that only looks like a verdict is not one} -body {
    gate_lines "GATE drc TH22 PASSED\nxGATE drc TH22 PASS\n" 0 drc
} -result {{GATE drc - FAIL no verdict printed (exit code 0)}}

test fault-1 {a fault is caught only when every named gate failed} -body {
    list [lindex [fault_verdict "GATE rules deck FAIL x\nGATE drc TH22 PASS 0" {rules drc} {}] 0] \
         [lindex [fault_verdict "GATE rules deck FAIL x\nGATE drc TH22 FAIL 3" {rules drc} {}] 0]
} -result {0 1}

test fault-2 {a fault whose gate never ran is missed} -body {
    fault_verdict "make: *** no rule" {lvs} {}
} -result {0 {} lvs {}}

test fault-3 {a gate that must still pass (LVS on a device dropped from both views) must print PASS} -body {
    list [lindex [fault_verdict "GATE drive TH22 FAIL 1\nGATE behaviour TH22/tt FAIL z\nGATE lvs TH22 PASS match" {drive behaviour} {lvs}] 0] \
         [lindex [fault_verdict "GATE drive TH22 FAIL 1\nGATE behaviour TH22/tt FAIL z" {drive behaviour} {lvs}] 0] \
         [lindex [fault_verdict "GATE drive TH22 FAIL 1\nGATE behaviour TH22/tt FAIL z\nGATE lvs TH22 FAIL x" {drive behaviour} {lvs}] 0]
} -result {1 0 0}

test fault-4 {the fault list names a patch that exists for every fault, each starting with its test-bug notice} -body {
    set f [open [file join $root spec numbers.json]]; set n [::json::json2dict [read $f]]; close $f
    set bad {}
    foreach fl [dict get $n faults] {
        set p [file join $root [dict get $fl patch]]
        if {![file exists $p]} { lappend bad "[dict get $fl name]: no patch"; continue }
        set h [open $p]; set first [gets $h]; close $h
        if {![string match "DELIBERATE TEST BUG*" $first]} { lappend bad "[dict get $fl name]: first line" }
    }
    set bad
} -result {}

# ---- the numbers the checks load against the specification's values ----------------------------
# The values below are the specification's (SPEC.md rows G.LIBERTY, G.ANCHOR, S11/S14 corners, S17);
# a limit loosened in spec/numbers.json, or a corner moved, fails here.
proc num {args} {
    set f [open [file join $::root spec numbers.json]]; set n [::json::json2dict [read $f]]; close $f
    return [dict get $n {*}$args]
}
test spec-1 {corners: tt 1.20 V 27 C, ss 1.08 V 125 C, ff 1.32 V -40 C} -body {
    lmap c {tt ss ff} {list [num corners $c models] [expr {[num corners $c vdd] * 1.0}] [num corners $c temp]}
} -result {{mos_tt 1.2 27} {mos_ss 1.08 125} {mos_ff 1.32 -40}}
test spec-2 {anchor corners: the kit's typ 1.20 V 25 C, slow 1.08 V 125 C, fast 1.32 V -40 C} -body {
    lmap c {typ slow fast} {list [num anchor corners $c models] [expr {[num anchor corners $c vdd] * 1.0}] [num anchor corners $c temp]}
} -result {{mos_tt 1.2 25} {mos_ss 1.08 125} {mos_ff 1.32 -40}}
test spec-3 {Liberty table indices are the kit's} -body {
    list [num liberty slews_ns] [num liberty loads_pf]
} -result {{0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074} {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}}
test spec-4 {measurement points: delays at 50 %, slews 20-80 %} -body {
    list [num liberty delay_threshold] [num liberty slew_lower] [num liberty slew_upper]
} -result {0.5 0.2 0.8}
test spec-5 {limits: regeneration 1 % or 0.5 ps, re-simulation 5 % or 2 ps} -body {
    list [num liberty regen_rel_max] [num liberty regen_abs_ps_max] [num liberty resim_rel_max] [num liberty resim_abs_ps_max]
} -result {0.01 0.5 0.05 2.0}
test spec-6 {anchor limits: median 2 %, every point 8 % or 3 ps} -body {
    list [num anchor median_rel_max] [num anchor point_rel_max] [num anchor point_abs_ps_max]
} -result {0.02 0.08 3.0}
test spec-7 {DRC: zero violations, deep mode, no density} -body {
    list [num drc violations_max] [num drc run_mode] [num drc extra_args]
} -result {0 deep --no_density}
test spec-8 {block: 50 DATA/NULL cycles; CI within 60 minutes} -body {
    list [num block cycles] [num ci minutes_max]
} -result {50 60}
test spec-9 {LVS setup step: 5 nm (the kit's deck compares W and L exactly; the rule table's grid)} -body {
    num lvs mos_wl_step_um
} -result 0.005

# ---- the cell lists come from netlist/cells.json -------------------------------------------------
# A scratch root with the Makefile and every make fragment and a cells.json given here; `make -n`
# (nothing runs) shows what each target would make.
proc mkroot {name cells} {
    set r [file join $::tmp mk-$name]
    file delete -force $r
    file mkdir [file join $r tests]
    foreach p {Makefile netlist synth template rules signoff char views block spec lib tests/cases.mk tests/case.tcl tests/cases} {
        file copy [file join $::root $p] [file join $r $p]
    }
    set f [open [file join $r netlist cells.json] w]; puts -nonewline $f $cells; close $f
    return $r
}
proc mk {r args} {
    set rc [catch {exec make -n -C $r {*}$args 2>@1} out]
    return [list $rc $out]
}
set th22 {"TH22": {"kind": "threshold", "m": 2, "weights": [1, 1], "inputs": ["A", "B"], "output": "Z", "sizing": "default", "characterise": true}}
set fill {"FILL_1": {"kind": "fill", "sites": 1}}
set th23 {"TH23": {"kind": "threshold", "m": 2, "weights": [1, 1, 1], "inputs": ["A", "B", "C"], "output": "Z", "sizing": "default"}}
proc cellsjson {args} { return "{\"cells\": {[join $args {, }]}}" }

test cells-1 {the committed cells.json: every cell synthesised, TH22 characterised} -body {
    set r [mkroot committed [cellsjson $th22 $fill]]
    lassign [mk $r synth] rc out
    lassign [mk $r liberty] rc2 out2
    list $rc [regexp {IXTHAL_CELL=TH22 } $out] [regexp {IXTHAL_CELL=FILL_1 } $out] $rc2 [regexp {characterise.tcl -cell TH22 } $out2]
} -result {0 1 1 0 1}

test cells-2 {one entry added to cells.json: netlist, layout, DRC, LVS, LEF, XOR and array take it; no characterised view} -body {
    set r [mkroot added [cellsjson $th22 $fill $th23]]
    set got {}
    foreach {target pattern} {
        netlist {thgen.tcl -cell TH23 .* -cdl \S+/cells/TH23/TH23.cdl}
        netlist {thgen.tcl -cell TH23 .* -gnet \S+/build/netlist/TH23.gnet}
        synth {IXTHAL_CELL=TH23 IXTHAL_GNET=\S+/TH23.gnet}
        synth-install {cp \S+/build/TH23/TH23.mag \S+/build/TH23/TH23.lef \S+/cells/TH23/}
        signoff-drc {drc.tcl run -subject TH23 }
        signoff-lvs {lvs.tcl run -subject TH23 }
        lefcheck-TH23 {lefcheck.tcl -cell TH23 }
        xor {TH23=\S+/build/TH23/TH23.gds}
        array {-row "TH22 FILL_1 TH23 TH22/FN"}
    } {
        lassign [mk $r $target] rc out
        lappend got [expr {$rc == 0 && [regexp $pattern $out]}]
    }
    lassign [mk $r liberty verilog-views] rc out
    lappend got $rc [regexp {TH23} $out]
} -result {1 1 1 1 1 1 1 1 1 0 0}

test cells-3 {"characterise": true on the added entry gives it extraction, Liberty, behaviour and Verilog} -body {
    set r [mkroot added-char [cellsjson $th22 $fill [string map {{"default"} {"default", "characterise": true}} $th23]]]
    set got {}
    foreach {target pattern} {
        liberty {characterise.tcl -cell TH23 -netlist \S+/build/TH23/ext/TH23.pex.spice}
        pex-TH23 {pex.tcl TH23 }
        behaviour-TH23 {behav.tcl TH23 }
        drive-TH23 {drive.tcl TH23 }
        verilog-views {verilog.tcl TH23 -lib }
        liberty-xcheck {-cell \$c}
    } {
        lassign [mk $r $target] rc out
        lappend got [expr {$rc == 0 && [regexp $pattern $out]}]
    }
    set got
} -result {1 1 1 1 1 1}

test cells-4 {a fill cell is not in the LVS list} -body {
    set r [mkroot fill-lvs [cellsjson $th22 $fill]]
    lassign [mk $r signoff-lvs] rc out
    list $rc [regexp {subject TH22 } $out] [regexp {FILL_1} $out]
} -result {0 1 0}

test cells-5 {a garbled cells.json stops make with the reason} -body {
    set r [mkroot garbled [string range [cellsjson $th22 $fill] 0 40]]
    lassign [mk $r synth] rc out
    list $rc [regexp {netlist.mk: no cell list from \S+cells.json} $out]
} -result {1 1}

test cells-6 {a missing cells.json stops make} -body {
    set r [mkroot missing [cellsjson $th22]]
    file delete [file join $r netlist cells.json]
    lassign [mk $r netlist] rc out
    list $rc [regexp {netlist.mk: no cell list} $out]
} -result {1 1}

test cells-7 {an entry of another kind, characterise on a fill, or characterise not true/false stops make, naming it} -body {
    set got {}
    foreach {name cells} [list \
        kind [cellsjson $th22 {"INV_X1": {"kind": "inverter"}}] \
        fillchar [cellsjson $th22 {"FILL_1": {"kind": "fill", "sites": 1, "characterise": true}}] \
        charstr [cellsjson [string map {"true" "\"true\""} $th22]] \
        charnum [cellsjson [string map {"true" "1"} $th22]] \
        name [cellsjson $th22 {"TH 23": {"kind": "threshold"}}]] {
        set r [mkroot bad-$name $cells]
        lassign [mk $r synth] rc out
        lappend got $rc [regexp {netlist.mk: no cell list from \S+: ERROR entries .*: (INV_X1|FILL_1|TH22|TH 23)\.\s+Stop\.} $out]
    }
    set got
} -result {1 1 1 1 1 1 1 1 1 1}

test cells-8 {a cells.json without threshold cell stops make} -body {
    set r [mkroot nothreshold [cellsjson $fill]]
    lassign [mk $r synth] rc out
    list $rc [regexp {lists no cell of kind threshold} $out]
} -result {1 1}

test cells-9 {the cell lists cannot be set from the command line} -body {
    set r [mkroot override [cellsjson $th22 $fill]]
    lassign [mk $r synth NETLIST_CELLS=FILL_1 SYNTH_CELLS=FILL_1 NETLIST_TH_CELLS=] rc out
    list $rc [regexp {IXTHAL_CELL=TH22 } $out]
} -result {0 1}

test cells-10 {make runs on every core, going on past a failing cell} -body {
    set r [mkroot jobs [cellsjson $th22 $fill]]
    lassign [mk $r all] rc out
    list $rc [regexp "make -j[string trim [exec nproc]] -k -Otarget --no-print-directory regenerate" $out]
} -result {0 1}

test cells-11 {no make file and no runner file names a cell (the block names the one cell of its netlist)} -body {
    set hits {}
    foreach p {Makefile netlist/netlist.mk synth/synth.mk signoff/signoff.mk signoff/behav.mk block/block.mk
               char/char.mk signoff/liberty.mk tests/cases.mk tests/gates.tcl tests/run.tcl} {
        set f [open [file join $root $p]]; set lines [split [read $f] \n]; close $f
        set n 0
        foreach l $lines {
            incr n
            if {[regexp {^\s*#} $l]} continue
            if {$p eq "block/block.mk" && [regexp {^BLOCK_NETLIST_CELL := TH22$} $l]} continue
            if {[regexp {\m(TH[0-9]+\w*|FILL_\w+|TC[0-9]+)\M} $l -> w]} { lappend hits "$p:$n: $w" }
        }
    }
    set hits
} -result {}

test cells-12 {the fault copies synthesise the one cell their gates read, not every cell} -body {
    set f [open [file join $root spec numbers.json]]; set n [::json::json2dict [read $f]]; close $f
    set bad {}
    foreach fl [dict get $n faults] { if {"synth" in [dict get $fl targets]} { lappend bad [dict get $fl name] } }
    set bad
} -result {}

# ---- the runner's gate list comes from cells.json --------------------------------------------------
source [file join $root tests gates.tcl]
proc names {cells} { lmap g [gates_list $cells] {lindex $g 0} }
proc cellsfile {name text} {
    set p [file join $::tmp $name.json]
    set f [open $p w]; puts -nonewline $f $text; close $f
    return $p
}
test gatelist-1 {the committed cells.json: the gates of TH22 and FILL_1} -body {
    names [gates_cells [cellsfile g1 [cellsjson $th22 $fill]]]
} -result {rules repro-TH22 repro-FILL_1 drc-TH22 drc-FILL_1 array lvs-TH22 xor lef-TH22 lef-FILL_1 behaviour-TH22 verilog liberty liberty-xcheck anchor}

test gatelist-2 {an added threshold cell gets repro, DRC, LVS and LEF gates, and no behaviour gate} -body {
    names [gates_cells [cellsfile g2 [cellsjson $th22 $fill $th23]]]
} -result {rules repro-TH22 repro-FILL_1 repro-TH23 drc-TH22 drc-FILL_1 drc-TH23 array lvs-TH22 lvs-TH23 xor lef-TH22 lef-FILL_1 lef-TH23 behaviour-TH22 verilog liberty liberty-xcheck anchor}

test gatelist-3 {each gate runs the make target of its cell} -body {
    lsearch -inline -index 0 [gates_list [gates_cells [cellsfile g3 [cellsjson $th22 $fill $th23]]]] lvs-TH23
} -result {lvs-TH23 {make -s lvs-TH23}}

test gatelist-4 {a garbled, a missing or a threshold-less cells.json is refused} -body {
    list [catch {gates_cells [cellsfile g4 [string range [cellsjson $th22] 0 20]]}] \
         [catch {gates_cells [file join $tmp nokit.json]}] \
         [catch {gates_cells [cellsfile g5 [cellsjson $fill]]} e] $e
} -match glob -result {1 1 1 {*lists no threshold cell}}

test gatelist-5 {the runner turns an unreadable cells.json into a FAIL gate} -body {
    set r [file join $tmp gl-root]
    file delete -force $r
    file mkdir [file join $r netlist]
    set f [open [file join $r netlist cells.json] w]; puts $f [string range [cellsjson $th22] 0 20]; close $f
    set save $root
    set root $r
    source [file join $save tests gates.tcl]
    set root $save
    lassign [lindex $cell_gates 0] name cmd
    set rc [catch {exec sh -c $cmd} out]
    list [llength $cell_gates] $name $rc [regexp {^GATE cells netlist/cells.json FAIL } $out]
} -result {1 cells 1 1}

cleanupTests
