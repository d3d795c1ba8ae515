# block_spec.tcl - test helpers (tests/unit/block.test, block_xcheck.test): the block's SDC values as
# spec/SPEC.md row G.BLOCK_SDC writes them in words, and the values of an SDC file, each read with this file's
# own patterns (not with block/blocklib.tcl's SDC writer or reader, which the tests compare against).
#
#   spec_block_sdc root   -> dict virtual_clock period_ns input_delay_ns output_delay_ns input_transition_ns
#                            output_load_pf derate_early derate_late corner_rc {corner rc ...}; error when the row or
#                            one of its values is not found
#   sdc_file_values text  -> the same keys (no corner_rc) from an SDC text, plus the clock each delay names
#                            (input_delay_clock, output_delay_clock); error on a line it does not know
#   cells_json_only root keep
#                         -> the text of ROOT/netlist/cells.json with "characterise" kept only on the cells of keep
#                            (for a test whose synthetic block holds those cells only)

proc spec_block_sdc {root} {
    set f [open [file join $root spec SPEC.md]]; set t [read $f]; close $f
    if {![regexp -line {^\| G\.BLOCK_SDC \| (.*) \|$} $t -> row]} { error "spec/SPEC.md has no row G.BLOCK_SDC" }
    set num {([0-9]+(?:\.[0-9]+)?)}
    set pats [list \
        virtual_clock       {a virtual clock named (\S+) with} \
        period_ns           "with a period of $num ns" \
        input_delay_ns      "an input delay of $num ns" \
        output_delay_ns     "an output delay of $num ns" \
        input_transition_ns "an input transition of $num ns on every input" \
        output_load_pf      "an output load of $num pF on every output" \
        derate_early        "timing derates of $num early" \
        derate_late         "early and $num late"]
    set d [dict create]
    foreach {k p} $pats {
        if {![regexp $p $row -> v]} { error "row G.BLOCK_SDC: no $k (pattern '$p')" }
        dict set d $k $v
    }
    if {![regexp {Each corner is timed with its RC corner: ([^(]*)\(} $row -> pairs]} {
        error "row G.BLOCK_SDC: no corner to RC corner pairs"
    }
    set rc [dict create]
    foreach p [split $pairs ,] {
        if {![regexp {^\s*(\w+) with (\w+)\s*$} $p -> c r]} { error "row G.BLOCK_SDC: pair '$p' not understood" }
        dict set rc $c $r
    }
    dict set d corner_rc $rc
    return $d
}

proc sdc_file_values {text} {
    set num {(-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)}
    set d [dict create]
    foreach line [split $text \n] {
        set l [string trim $line]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        if {[regexp "^create_clock -name (\\S+) -period $num\$" $l -> c p]} {
            dict set d virtual_clock $c; dict set d period_ns $p
        } elseif {[regexp "^set_input_delay $num -clock (\\S+) \\\[all_inputs\\\]\$" $l -> v c]} {
            dict set d input_delay_ns $v; dict set d input_delay_clock $c
        } elseif {[regexp "^set_output_delay $num -clock (\\S+) \\\[all_outputs\\\]\$" $l -> v c]} {
            dict set d output_delay_ns $v; dict set d output_delay_clock $c
        } elseif {[regexp "^set_input_transition $num \\\[all_inputs\\\]\$" $l -> v]} {
            dict set d input_transition_ns $v
        } elseif {[regexp "^set_load $num \\\[all_outputs\\\]\$" $l -> v]} {
            dict set d output_load_pf $v
        } elseif {[regexp "^set_timing_derate -(early|late) $num\$" $l -> k v]} {
            dict set d derate_$k $v
        } else {
            error "SDC line not known to the test: $l"
        }
    }
    return $d
}

# Differences between two value dicts (numbers compared as numbers); keys of want missing from got count.
proc values_diff {want got} {
    set out {}
    dict for {k w} $want {
        if {![dict exists $got $k]} { lappend out "$k missing"; continue }
        set g [dict get $got $k]
        if {[string is double -strict $w] && [string is double -strict $g] ? $w != $g : $w ne $g} {
            lappend out "$k: $w vs $g"
        }
    }
    return $out
}

proc cells_json_value {k v} {
    if {$k in {weights inputs}} { return "\[[join [lmap x $v {expr {[string is integer -strict $x] ? $x : "\"$x\""}}] {, }]\]" }
    if {[string is integer -strict $v] || $v in {true false}} { return $v }
    return "\"$v\""
}
proc cells_json_only {root keep} {
    set f [open [file join $root netlist cells.json]]; set cj [::json::json2dict [read $f]]; close $f
    set cells {}
    dict for {n e} [dict get $cj cells] {
        if {$n ni $keep} { dict unset e characterise }
        lappend cells "\"$n\": {[join [lmap {k v} $e {string cat \"$k\": [cells_json_value $k $v]}] {, }]}"
    }
    return "{\"cells\": {\n[join $cells ,\n]\n}}\n"
}
