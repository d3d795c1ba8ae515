#!/usr/bin/env tclsh
# Ixthal Schmitt-stage gate: the output stage of a cell with "stage": "schmitt" (netlist/cells.json,
# netlist/thgen.tcl) against the plain output inverter, both on extracted netlists, at each corner of
# spec/numbers.json corners.
#
#   tclsh signoff/schmitt.tcl CELL ?-pex FILE? ?-run DIR?
#
# Defaults: -pex build/CELL/ext/CELL.pex.spice, -run build/CELL/schmitt. The plain reference is the
# characterised cell of netlist/cells.json with the same function (m, weights, inputs, output) and the
# plain output inverter (no "stage", or "stage": "inverter"); its extracted netlist is
# build/<REF>/ext/<REF>.pex.spice. No reference, or more than one, is a FAIL.
#
# Bench (one per netlist and corner, ngspice, the kit's models): the extracted subcircuit with its
# internal node X (the gate net of the output stage, signoff/behav_lib.tcl find_internal) brought out
# as a port and held by an ideal source, every input low, Z unloaded. A DC sweep of X from VDD down to 0
# and then from 0 up to VDD, in steps of schmitt.sweep_step_mv, each sweep starting from the solution of
# its first point, so the stage keeps its state along the sweep as a Schmitt stage does. The switching
# threshold of each sweep is X where Z crosses VDD/2 (the first crossing, interpolated).
#
# Verdict: only positive glitches at Z (X dipping while Z is low) need suppressing (NCL soft-error
# paper, section IV.A), so the side judged is the input-falling threshold. The move is the plain
# stage's input-falling threshold less the Schmitt stage's; PASS when the move is at least
# schmitt.min_fall_move_v (the specification's least move that counts; a move up, toward VDD, is
# negative and fails). The input-rising thresholds of both are measured and printed too.
# Prints   GATE schmitt CELL/<corner> PASS|FAIL switching threshold input falling S V vs plain P V
#          (moved M V, limit L V); input rising ... ; stage ...
# and exits 0 only when every line is PASS. Run folders: <run>/<corner>/{cell,plain}/ (deck.sp,
# ngspice.log).

source [file join [file dirname [file normalize [info script]]] behav.tcl]

namespace eval ::ixthal::schmitt {}

# Keys of spec/numbers.json this gate reads.
proc ::ixthal::schmitt::params {numbers} {
    set p [dict create]
    foreach k {min_fall_move_v sweep_step_mv} {
        dict set p $k [::ixthal::bv::num $numbers schmitt $k]
    }
    if {[dict get $p sweep_step_mv] <= 0} { error "schmitt.sweep_step_mv is not positive" }
    return $p
}

# The plain reference of cell: the one characterised cell with the same function and the plain stage.
proc ::ixthal::schmitt::reference {cell {path {}}} {
    if {$path eq {}} { set path [file join [::ixthal::bv::root] netlist cells.json] }
    set d [::json::json2dict [::ixthal::bv::readfile $path "cell list"]]
    if {![dict exists $d cells $cell]} { error "cell list $path has no cell $cell" }
    set me [dict get $d cells $cell]
    if {![dict exists $me stage] || [dict get $me stage] ne "schmitt"} {
        error "cell $cell has no \"stage\": \"schmitt\" in $path"
    }
    set refs {}
    dict for {c e} [dict get $d cells] {
        if {$c eq $cell || ![dict exists $e kind] || [dict get $e kind] ne "threshold"} continue
        if {![dict exists $e characterise] || [dict get $e characterise] ne "true"} continue
        if {[dict exists $e stage] && [dict get $e stage] ne "inverter"} continue
        set same 1
        foreach k {m weights inputs output} {
            if {![dict exists $e $k] || [dict get $e $k] ne [dict get $me $k]} { set same 0 }
        }
        if {$same} { lappend refs $c }
    }
    if {[llength $refs] != 1} {
        error "[llength $refs] characterised cells with the function of $cell and the plain output inverter in $path ([join $refs {, }]), expected one"
    }
    return [lindex $refs 0]
}

# The DC bench of one extracted netlist at one corner.
proc ::ixthal::schmitt::deck {cell cdict func ports xnode step_mv} {
    set vdd [dict get $cdict vdd]
    set inputs [dict get $func inputs]
    set L {}
    lappend L "* Ixthal Schmitt-stage bench: $cell ([dict get $cdict models], $vdd V, [dict get $cdict temp] C)"
    lappend L "* written by signoff/schmitt.tcl: X held by Vx, every input low, Z unloaded"
    lappend L ".lib cornerMOSlv.lib [dict get $cdict models]"
    lappend L ".include ${cell}__behav.spice"
    lappend L ".temp [dict get $cdict temp]"
    lappend L "Vvdd vdd 0 $vdd"
    lappend L "Vvss vss 0 0"
    foreach in $inputs { lappend L "Vin_$in in_$in 0 0" }
    lappend L "Xdut [join [::ixthal::behav::port_nodes $func $ports] { }] xint ${cell}__behav"
    lappend L "Vx xint 0 $vdd"
    set st [format %.6g [expr {$step_mv / 1000.0}]]
    set half [format %.6g [expr {$vdd / 2.0}]]
    lappend L ".control"
    lappend L "dc Vx $vdd 0 -$st"
    lappend L "let vfall = -999"
    lappend L "meas dc vfall when v(out)=$half rise=1"
    lappend L "echo SCHMITT fall \$&vfall"
    lappend L "dc Vx 0 $vdd $st"
    lappend L "let vrise = -999"
    lappend L "meas dc vrise when v(out)=$half fall=1"
    lappend L "echo SCHMITT rise \$&vrise"
    lappend L "echo END"
    lappend L ".endc"
    lappend L ".end"
    return "[join $L \n]\n"
}

# ngspice output -> {fall rise} (V); a missing or unparsed result is an error.
proc ::ixthal::schmitt::parse {text} {
    if {![regexp -line {^END$} $text]} { error "ngspice did not reach the end of the bench" }
    set out {}
    foreach side {fall rise} {
        set hits [regexp -all -inline -line "^SCHMITT $side\\s+(\\S+)\\s*\$" $text]
        if {[llength $hits] != 2} { error "[expr {[llength $hits] / 2}] SCHMITT $side result lines, expected one" }
        set v [lindex $hits 1]
        if {![string is double -strict $v]} { error "input-$side threshold '$v' is not a number" }
        if {$v == -999} { error "input-$side threshold not measured: Z did not cross VDD/2 in the sweep" }
        lappend out $v
    }
    return $out
}

# Verdict of one corner. fall/rise: the Schmitt stage's thresholds; pfall/prise: the plain stage's.
proc ::ixthal::schmitt::judge {fall rise pfall prise limit} {
    foreach v [list $fall $rise $pfall $prise $limit] {
        if {![string is double -strict $v]} { error "threshold or limit '$v' is not a number" }
    }
    set move [expr {$pfall - $fall}]
    set ok [expr {$move >= $limit}]
    set fig [format "switching threshold input falling %.3f V vs plain %.3f V (moved %.3f V, limit %s V); input rising %.3f V vs plain %.3f V" \
        $fall $pfall $move $limit $rise $prise]
    if {$move < 0} { append fig "; the falling threshold moved up, toward VDD" }
    return [dict create ok $ok move $move figure $fig]
}

# The stage's devices and source, named after the figures.
proc ::ixthal::schmitt::source_note {} {
    return "stage: single-sided Schmitt, two series PMOS and Ms (PMOS, gate Z, to VSS), Mp enlarged (sizes: netlist/sizing.json entry schmitt), after Design of Asynchronous Circuits for High Soft Error Tolerance in Deep Submicron CMOS Circuits, section IV.A and its Schmitt-trigger figure"
}

# The extracted subcircuit with X as a port, and its ports.
proc ::ixthal::schmitt::prepare {cell pexfile func} {
    set text [::ixthal::bv::readfile $pexfile "extracted netlist"]
    set net [::ixthal::bv::spice_parse $text $cell $pexfile]
    set xnode [::ixthal::bv::find_internal [dict get $net devices] [dict get $func output] VDD VSS]
    return [list [::ixthal::behav::probe_subckt $text $cell $xnode] [dict get $net ports] $xnode]
}

proc ::ixthal::schmitt::check {cell numbers pexfile rundir corners {cells_json {}}} {
    set lines {}
    if {[catch {
        if {![llength $corners]} { error "no corners to run" }
        set p [params $numbers]
        set func [::ixthal::bv::cellfunc $cell $cells_json]
        set ref [reference $cell $cells_json]
        set refpex [file join [file dirname [file dirname [file dirname $pexfile]]] $ref ext $ref.pex.spice]
        set nets [dict create cell [prepare $cell $pexfile $func] plain [prepare $ref $refpex $func]]
        set names [dict create cell $cell plain $ref]
    } err]} {
        foreach c [expr {[llength $corners] ? $corners : {all}}] {
            lappend lines [::ixthal::bv::gate_line schmitt $cell/$c 0 $err]
        }
        return $lines
    }
    set dirs {}
    set prep [dict create]
    foreach c $corners {
        if {[catch {
            set cd [::ixthal::behav::corner $numbers $c]
            foreach side {cell plain} {
                set dir [file join $rundir $c $side]
                file delete -force $dir
                file mkdir $dir
                lassign [dict get $nets $side] sub ports xnode
                set nm [dict get $names $side]
                ::ixthal::behav::writefile [file join $dir ${nm}__behav.spice] $sub
                ::ixthal::behav::writefile [file join $dir deck.sp] [deck $nm $cd $func $ports $xnode [dict get $p sweep_step_mv]]
                ::ixthal::behav::spiceinit $dir
                lappend dirs $dir
            }
        } err]} {
            dict set prep $c $err
        }
    }
    set runs [::ixthal::behav::run_ngspice_all $dirs]
    foreach c $corners {
        if {[dict exists $prep $c]} {
            lappend lines [::ixthal::bv::gate_line schmitt $cell/$c 0 [dict get $prep $c]]
            continue
        }
        if {[catch {
            set got {}
            foreach side {cell plain} {
                lassign [dict get $runs [file join $rundir $c $side]] failed log
                if {$failed} { error "[dict get $names $side]: $log" }
                if {[catch {parse $log} th]} { error "[dict get $names $side]: $th" }
                dict set got $side $th
            }
            lassign [dict get $got cell] f r
            lassign [dict get $got plain] pf pr
            set j [judge $f $r $pf $pr [dict get $p min_fall_move_v]]
            list [dict get $j ok] "[dict get $j figure] (plain: $ref); [source_note]"
        } res]} {
            lappend lines [::ixthal::bv::gate_line schmitt $cell/$c 0 $res]
        } else {
            lappend lines [::ixthal::bv::gate_line schmitt $cell/$c {*}$res]
        }
    }
    return $lines
}

proc ::ixthal::schmitt::main {argv} {
    set ::env(PDK) ihp-sg13g2
    set root [::ixthal::bv::root]
    set cell [lindex $argv 0]
    if {[catch {::ixthal::behav::cli schmitt.tcl $argv [dict create -pex [file join $root build $cell ext $cell.pex.spice] \
            -run [file join $root build $cell schmitt]]} r]} {
        puts stderr $r
        return 2
    }
    lassign $r cell o
    if {[catch {
        set numbers [::ixthal::bv::numbers]
        if {![dict exists $numbers corners]} { error "numbers file has no key corners" }
        set corners [dict keys [dict get $numbers corners]]
    } err]} {
        puts [::ixthal::bv::gate_line schmitt $cell 0 $err]
        return 1
    }
    set rc 0
    foreach l [check $cell $numbers [dict get $o -pex] [dict get $o -run] $corners] {
        puts $l
        if {[lindex [split $l " "] 3] ne "PASS"} { set rc 1 }
    }
    return $rc
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::ixthal::schmitt::main $::argv]
}
