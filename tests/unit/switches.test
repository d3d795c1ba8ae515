# Tests that no switch of the product changes a verdict (spec/SPEC.md C rules; issue item 3): .ci/run clears the
# variables a check could be steered by, no product script reads a variable that names a limits file, a tool or
# the rule table, and no make file takes an input, a limit or a tool from the environment.
# The gates' own tests show that such a variable, when set, changes no verdict (tests/unit/block.test block-env-1,
# block_xcheck.test xcheck-gate-11, char.test char-6.7). Reads files only, runs bash once; well under a second.
# Run: tclsh tests/unit/switches.test   (exit status 1 when any test fails)
package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
proc slurp {path} { set f [open $path r]; set t [read $f]; close $f; return $t }

test switches-ci-1 {.ci/run clears every IXTHAL_* variable, BLOCK_* and STA_*, and the make and Tcl variables it names} -body {
    set t [slurp [file join $root .ci run]]
    set a [string first "\nfor v in \$(compgen -e)" $t]
    set b [string first "# (end of the cleared environment)" $t]
    if {$a < 0 || $b < 0} { error ".ci/run has no cleared-environment lines" }
    set lines [string range $t $a $b]
    set vars {IXTHAL_NUMBERS IXTHAL_NGSPICE IXTHAL_STA IXTHAL_RULES IXTHAL_ANYTHING BLOCK_LIB BLOCK_NUMBERS STA_SDC
              TCLSH LIB_DIR LIB_COMMITTED MAKEFLAGS MAKEFILES TCLLIBPATH BUILD}
    set envset {}
    foreach v $vars { lappend envset $v=/tmp/loose }
    set out [exec env {*}$envset KEEP_ME=1 bash -c "$lines\nenv"]
    set left {}
    foreach l [split $out \n] {
        set k [lindex [split $l =] 0]
        if {$k in $vars} { lappend left $k }
    }
    list $left [regexp -line {^KEEP_ME=1$} $out]
} -result {{} 1}

# The product's scripts: everything tracked but the tests, the docs and the CI script.
proc product_files {} {
    set out {}
    foreach f [split [string trim [exec git -C $::root ls-files]] \n] {
        if {[string match tests/* $f] || [string match docs/* $f] || [string match .ci/* $f]} continue
        if {[file extension $f] in {.tcl .py .mk} || [file tail $f] eq "Makefile"} { lappend out $f }
    }
    return $out
}

test switches-src-1 {no product script reads IXTHAL_NUMBERS, IXTHAL_NGSPICE, IXTHAL_STA or IXTHAL_RULES} -body {
    set hits {}
    foreach f [product_files] {
        # the Liberty checks (signoff/liberty_*.tcl) are listed here as well: this test fails until they are clean
        foreach v {IXTHAL_NUMBERS IXTHAL_NGSPICE IXTHAL_STA IXTHAL_RULES} {
            if {[string first $v [slurp [file join $::root $f]]] >= 0} { lappend hits "$f $v" }
        }
    }
    set hits
} -result {}

# Allowed: BUILD (the build folder), ROOT and TCLSH (fixed by the top Makefile before the make files are read,
# switches-mk-2), PYTHON_EXE (where the machine's Python with the klayout module is: .ci/run keeps it and checks
# that it imports klayout; it runs the kit's own DRC and LVS scripts).
test switches-mk-1 {no make file takes a variable from the environment (?=) but BUILD, ROOT, TCLSH and PYTHON_EXE} -body {
    set hits {}
    foreach f [product_files] {
        if {[file extension $f] ne ".mk" && [file tail $f] ne "Makefile"} continue
        foreach l [split [slurp [file join $::root $f]] \n] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*\?=} $l -> v] && $v ni {BUILD ROOT TCLSH PYTHON_EXE}} { lappend hits "$f $v" }
        }
    }
    set hits
} -result {}

test switches-mk-2 {ROOT and TCLSH are fixed in the top Makefile, before any make file that uses them} -body {
    set t [slurp [file join $root Makefile]]
    set inc [string first "\ninclude " $t]
    list [regexp -line {^override TCLSH := tclsh$} $t] [expr {[string first "override TCLSH" $t] < $inc}] \
         [regexp -line {^ROOT\s*:=} $t] [expr {[regexp -indices -line {^ROOT\s*:=} $t r] && [lindex $r 0] < $inc}]
} -result {1 1 1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} { exit 1 }
