# Reproducibility and committed-view gate for one cell:
#   tclsh synth/repro.tcl CELL
# Runs the synthesiser a second time into build/repro/<CELL>/ and compares its .mag, LEF and GDS byte
# for byte with the first run (build/<CELL>/); then compares the regenerated .mag with the committed
# one (build/committed/cells/<CELL>/<CELL>.mag, the snapshot that `make snapshot` takes).
# Prints `GATE repro <CELL> ...` and `GATE mag <CELL> ...`.
set root [file normalize [file join [file dirname [info script]] ..]]
lassign $argv cell
set ok 1
proc gate {name cell pass figure} {
    puts "GATE $name $cell [expr {$pass ? "PASS" : "FAIL"}] $figure"
    if {!$pass} { set ::ok 0 }
}
proc same {a b} {
    if {![file exists $a] || ![file exists $b]} { return 0 }
    set f [open $a rb]; set x [read $f]; close $f
    set f [open $b rb]; set y [read $f]; close $f
    return [expr {$x eq $y}]
}
set first_mag [file join $root build $cell $cell.mag]
set first_lef [file join $root build $cell $cell.lef]
set first_gds [file join $root build $cell $cell.gds]
set dir [file join $root build repro $cell]
file delete -force $dir
file mkdir $dir
set gnet [file join $root build netlist $cell.gnet]
if {![file exists $gnet]} { set gnet "" }
if {[catch {exec tclsh [file join $root synth cellinfo.tcl] [file join $root netlist cells.json] $cell sites} sites]} {
    gate repro $cell 0 "cannot read the cell's entry: $sites"
    set sites ""
}
set env(PDK) ihp-sg13g2
set env(IXTHAL_ROOT) $root; set env(IXTHAL_CELL) $cell; set env(IXTHAL_GNET) $gnet
set env(IXTHAL_SITES) $sites; set env(IXTHAL_MAG) $dir; set env(IXTHAL_BUILD) $dir
set rc [expr {!$ok}]
if {$ok} { set rc [catch {exec magic -dnull -noconsole -rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] [file join $root synth synth.tcl] > [file join $dir synth.log] 2>@1} err] }
if {$rc && $ok} {
    gate repro $cell 0 "second synthesiser run failed: [string range $err 0 200]"
} elseif {$ok} {
    set diffs {}
    foreach {a b} [list $first_mag $dir/$cell.mag $first_lef $dir/$cell.lef $first_gds $dir/$cell.gds] {
        if {![same $a $b]} { lappend diffs [file tail $b] }
    }
    gate repro $cell [expr {![llength $diffs]}] [expr {[llength $diffs] ? "differ between two runs: $diffs" : ".mag, LEF and GDS identical in two runs"}]
}
set committed [file join $root build committed cells $cell $cell.mag]
if {![file exists $committed]} {
    gate mag $cell 0 "no committed .mag snapshot at build/committed (make snapshot)"
} else {
    gate mag $cell [same $committed $first_mag] [expr {[same $committed $first_mag] ? "regenerated .mag equals the committed one" : "regenerated .mag differs from the committed one"}]
}
exit [expr {$ok ? 0 : 1}]
