#!/usr/bin/env tclsh
# Ixthal static drive check (issue item 6c): on the extracted netlist of a threshold cell, in every input
# state and each held output state (Z = 0, Z = 1), the internal node has a conducting path to exactly one
# rail, and that rail is the one the threshold function with hysteresis asks for.
#
#   tclsh signoff/drive.tcl CELL ?-pex FILE? ?-cells FILE?
#
# Default -pex build/CELL/ext/CELL.pex.spice. The netlist is read by signoff/behav_lib.tcl spice_read:
# its X/M device lines only (capacitors are read and ignored; any other line fails the check). Parallel
# devices (same type, gate and source/drain pair) are merged. The internal node is found from the
# netlist: the one gate net of the output stage (the devices between Z and a rail). The switch-level
# evaluator is netlist/switch.tcl (written for .gnet files; it takes any {type d g s} device list):
# an NMOS conducts with its gate at 1, a PMOS with its gate at 0, the inputs and Z are held at their
# state's values, and paths stop at a rail. A state where the node reaches no rail (floats), both
# rails (fights), the wrong rail, or where a device on the path has a gate with no value (undecided)
# is a failing state.
# A static cell (TH12) is checked the same way: its internal node is the NOR's output, driven in every
# state by the inputs alone. An inverter's node is its output (check_inverter).
# Prints GATE drive CELL PASS|FAIL <states checked>, <failing states> and exits 0 only on PASS.

set ::ixthal_drive_here [file dirname [file normalize [info script]]]
source [file join $::ixthal_drive_here behav_lib.tcl]
source [file join [file dirname $::ixthal_drive_here] netlist switch.tcl]

namespace eval ::ixthal::drive {}

# Check devices (parsed netlist devices) for a threshold function; returns dict ok states failing figure.
proc ::ixthal::drive::check {devices func vdd vss} {
    set merged [::ixthal::bv::merge_parallel $devices]
    if {[dict exists $func kind] && [dict get $func kind] eq "inverter"} {
        return [check_inverter $devices $merged $func $vdd $vss]
    }
    set x [::ixthal::bv::find_internal $merged [dict get $func output] $vdd $vss]
    set sw {}
    foreach d $merged { lappend sw [list [dict get $d type] [dict get $d d] [dict get $d g] [dict get $d s]] }
    set inputs [dict get $func inputs]
    set out [dict get $func output]
    set states 0
    set failing {}
    foreach vec [::ixthal::thfunc::vectors [llength $inputs]] {
        foreach z {0 1} {
            incr states
            set vals [dict create $out $z]
            foreach n $inputs v $vec { dict set vals $n $v }
            set name {}
            foreach n $inputs v $vec { lappend name $n=$v }
            lappend name $out=$z
            set name [join $name " "]
            if {[catch {::ixthal::switch::reach $sw $vals $x [list $vdd $vss]} rails]} {
                lappend failing "$name undecided ($rails)"
                continue
            }
            set want [expr {[::ixthal::switch::expected [dict get $func m] [dict get $func weights] $vec $z] eq "hi" ? $vdd : $vss}]
            lappend failing {*}[rail_problem $name $rails $want]
        }
    }
    set fig "$states states checked, [llength $failing] failing"
    if {[llength $failing]} { append fig ": [join $failing {; }]" }
    append fig " (internal node $x, [llength $devices] devices, [llength $merged] after merging parallel)"
    return [dict create ok [expr {[llength $failing] == 0}] states $states failing $failing figure $fig internal $x]
}

# The failing state of a node that reaches rails (a list) where it should reach want: {} when
# it reaches want alone, else one text (floats, fights, or driven to the other rail).
proc ::ixthal::drive::rail_problem {name rails want} {
    if {[llength $rails] == 0} { return [list "$name floats"] }
    if {[llength $rails] > 1} { return [list "$name fights"] }
    if {[lindex $rails 0] ne $want} { return [list "$name driven to [lindex $rails 0], not $want"] }
    return {}
}

# An inverter (kind inverter) has no internal node: its output is the node it drives. In each input
# state (the output not held) the output must reach exactly one rail, VDD for the input at 0 and VSS
# for the input at 1.
proc ::ixthal::drive::check_inverter {devices merged func vdd vss} {
    set sw {}
    foreach d $merged { lappend sw [list [dict get $d type] [dict get $d d] [dict get $d g] [dict get $d s]] }
    set in [lindex [dict get $func inputs] 0]
    set out [dict get $func output]
    set states 0
    set failing {}
    foreach v {0 1} {
        incr states
        set name "$in=$v"
        if {[catch {::ixthal::switch::reach $sw [dict create $in $v] $out [list $vdd $vss]} rails]} {
            lappend failing "$name undecided ($rails)"
            continue
        }
        lappend failing {*}[rail_problem "$name $out" $rails [expr {$v ? $vss : $vdd}]]
    }
    set fig "$states states checked, [llength $failing] failing"
    if {[llength $failing]} { append fig ": [join $failing {; }]" }
    append fig " (inverter: output $out driven, [llength $devices] devices, [llength $merged] after merging parallel)"
    return [dict create ok [expr {[llength $failing] == 0}] states $states failing $failing figure $fig internal $out]
}

proc ::ixthal::drive::main {argv} {
    if {[llength $argv] < 1 || [string index [lindex $argv 0] 0] eq "-"} {
        puts stderr "usage: drive.tcl CELL ?-pex FILE? ?-cells FILE?"
        return 2
    }
    set cell [lindex $argv 0]
    set root [::ixthal::bv::root]
    set o [dict create -pex [file join $root build $cell ext $cell.pex.spice] -cells {}]
    foreach {k v} [lrange $argv 1 end] {
        if {![dict exists $o $k]} { puts stderr "drive.tcl: unknown option $k"; return 2 }
        dict set o $k $v
    }
    if {[catch {
        set func [::ixthal::bv::cellfunc $cell [dict get $o -cells]]
        set net [::ixthal::bv::spice_read [dict get $o -pex] $cell]
        foreach p [concat [dict get $func inputs] [list [dict get $func output] VDD VSS]] {
            if {$p ni [dict get $net ports]} { error "[dict get $o -pex]: subcircuit $cell has no port $p" }
        }
        check [dict get $net devices] $func VDD VSS
    } r]} {
        puts [::ixthal::bv::gate_line drive $cell 0 $r]
        return 1
    }
    puts [::ixthal::bv::gate_line drive $cell [dict get $r ok] [dict get $r figure]]
    return [expr {[dict get $r ok] ? 0 : 1}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::ixthal::drive::main $::argv]
}
