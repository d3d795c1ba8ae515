# The gates tests/run.tcl runs, in order: {name command}. Each command prints GATE lines.
# Built from netlist/cells.json, never written out per cell: the rule table, then per cell the
# reproducibility and committed-.mag gate, the DRC, the abutment array, the LVS of the threshold cells,
# the XOR against the kit, the LEF check per cell, then the behaviour and drive gates of the
# characterised cells ("characterise": true), the Verilog and Liberty gates and the anchor; then the
# block. A cells.json that cannot be read gives one gate that prints FAIL with the reason.
# Needs ::json (tcllib) and $root.

# cells.json -> dict: cells (all, in file order), threshold, fill, characterise (lists of names).
proc gates_cells {path} {
    set f [open $path]; set t [read $f]; close $f
    set d [::json::json2dict $t]
    if {![dict exists $d cells]} { error "$path has no key 'cells'" }
    set out [dict create cells {} threshold {} fill {} characterise {}]
    dict for {c e} [dict get $d cells] {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $c]} { error "$path: cell name '$c' is not a plain name" }
        if {[catch {dict get $e kind} kind] || $kind ni {threshold fill}} {
            error "$path: cell $c is not of kind threshold or fill"
        }
        set ch [expr {[dict exists $e characterise] ? [dict get $e characterise] : "false"}]
        if {$ch ni {true false}} { error "$path: cell $c has characterise '$ch', not true or false" }
        if {$ch eq "true" && $kind ne "threshold"} { error "$path: cell $c is a $kind cell; only threshold cells are characterised" }
        dict lappend out cells $c
        dict lappend out $kind $c
        if {$ch eq "true"} { dict lappend out characterise $c }
    }
    if {![llength [dict get $out threshold]]} { error "$path lists no threshold cell" }
    return $out
}

proc gates_list {cells} {
    set all [dict get $cells cells]
    set g [list {rules "make -s rules-check"}]
    foreach c $all { lappend g [list repro-$c "make -s synth-repro-$c"] }
    foreach c $all { lappend g [list drc-$c "make -s drc-$c"] }
    lappend g {array "make -s array"}
    foreach c [dict get $cells threshold] { lappend g [list lvs-$c "make -s lvs-$c"] }
    lappend g {xor "make -s xor"}
    foreach c $all { lappend g [list lef-$c "make -s lefcheck-$c"] }
    foreach c [dict get $cells characterise] { lappend g [list behaviour-$c "make -s drive-$c behaviour-$c"] }
    lappend g {verilog "make -s verilog"}
    lappend g {liberty "make -s liberty-gates"}
    lappend g {liberty-xcheck "make -s liberty-xcheck"}
    lappend g {anchor "make -s anchor"}
    return $g
}

if {[catch {gates_cells [file join $root netlist cells.json]} gate_cells]} {
    set cell_gates [list [list cells "echo 'GATE cells netlist/cells.json FAIL [string map {' {} \n { }} $gate_cells]'; exit 1"]]
    set gate_cells [dict create cells {} threshold {} fill {} characterise {}]
} else {
    set cell_gates [gates_list $gate_cells]
}
set block_gates {
    {block       "make -s block-gates; make -s block-xcheck"}
}
