# Ixthal netlist generator: threshold function -> gate netlist (.gnet) and CDL.
#
# Structure: the threshold-gate structure of "Design of Asynchronous Circuits for High Soft Error
# Tolerance in Deep Submicron CMOS Circuits" (Kuang, Zhao, Yuan, DeMara), section IV.A and its
# threshold-gate structure figure (Fig. 4(a)): four transistor networks, a feedback pair Mp/Mn and an
# output inverter. The internal node X drives the inverter, Z = not X.
#   go_data   NMOS, X to VSS: the series-parallel form of f = (sum w_i x_i >= m)
#             (series = and, parallel = or; form from ::ixthal::thfunc::sp).
#   hold_null PMOS, X to VDD: the series/parallel dual of go_data, in series with fb_p.
#   fb_p      Mp, PMOS, gate Z.
#   go_null   PMOS, X to VDD: every input in series.
#   hold_data NMOS, X to VSS: every input in parallel, in series with fb_n.
#   fb_n      Mn, NMOS, gate Z.
#   out_p, out_n  the output inverter, gate X, drain Z.
#
# Output stage (cells.json field "stage", default "inverter"): "schmitt" replaces the output inverter
# by a single-sided Schmitt stage, following the same paper, section IV.A and its Schmitt-trigger
# figure (Fig. 4(b), single-side): only positive glitches at Z (X dipping while Z is low) need
# suppressing, so only the input-falling threshold of the stage is moved. Devices:
#   out_p      two PMOS in series, gate X: Z to node s, then s to VDD;
#   out_n      one NMOS, gate X, Z to VSS (as in the inverter);
#   schmitt_s  Ms, PMOS, gate Z, from s to VSS. While Z is low Ms pulls s down, so the upper PMOS
#              conducts only once X has fallen well below the plain inverter's threshold; once Z is
#              high Ms is off and the stage switches back near its plain threshold.
# The paper's transcription has lost the drawing; its text names Ms an NMOS to ground. A device from
# s to ground that conducts while Z is low and is gated by Z is a PMOS (an NMOS there would need a gate
# that is high while Z is low, that is X itself, which gives a skewed inverter with no hysteresis).
# This generator takes the PMOS (the feedback device of the pull-up half of the textbook six-device
# Schmitt trigger); its width is the sizing entry's schmitt_s (netlist/sizing.json states the reason).
# Feedback placement: NEXT TO THE RAIL. Mp has its source on VDD and its drain on the node shared with
# the Hold-NULL network; Mn has its source on VSS and its drain on the node shared with the Hold-DATA
# network. The project's copy of the paper is a text transcription that has lost the drawing; the
# figure's labels survive in the order "Go to NULL, Hold NULL, Go to DATA, Vdd, Mp, Mn, Hold DATA, GND",
# with Mp listed beside Vdd. This generator takes that reading (Mp at the VDD rail) and places Mn the
# same way at the VSS rail; the placement was not checked against the drawn figure.
#
# Weights above the threshold: a weight w_i > m is taken as m before the gate is built, named and
# written (an input that reaches m alone does so with weight m as well: the function is the same).
# The .gnet function record and the CDL hold the clamped weights; their comments name the weights as
# given. Both command-line forms (-cell and -m/-weights) clamp; the default name (THmn[Ww..]) is that
# of the clamped weights, so -m 2 -weights "3 1 1" is TH23W2.
#
# Static form: when every (clamped) weight equals m, every input alone reaches the threshold, so
# f = 1 exactly when some input is 1, which is exactly when the NULL condition (every input 0) is
# false: the gate has nothing to hold. The generator then writes a static OR:
#   go_data   NMOS, every input in parallel from X to VSS;
#   go_null   PMOS, every input in series from X to VDD (together a NOR with output X);
#   out_p, out_n  the output inverter, Z = not X;
# and no hold_null, hold_data, fb_p or fb_n devices. TH12, TH13, TH14 (m = 1, unit weights) take this
# form (TH12: 6 devices), and so does any function whose weights all reach m (m = 2, weights 2 2).
# The CDL is written from this form, from the same equation, as for the other gates.
#
# Devices: PMOS named MP0, MP1 ..., NMOS MN0, MN1 ..., each counter in generation order:
#   go_null, hold_null, fb_p, go_data, hold_data, fb_n, out_p, out_n.
# Inside a network, series chains run from X towards the rail; each device's d is the end nearer X,
# its s the end nearer the rail. Internal nodes n1, n2 ... are numbered in the order they are made.
#
# Sizing: netlist/sizing.json, one width per network and a length. In the entry default the output
# stage is sized as the kit's sg13g2_inv_1 (its CDL in the kit's standard-cell library: NMOS
# w=740.00n, PMOS w=1.12u, l=130.00n): out_n 0.74, out_p 1.12; the other networks NMOS 0.50, PMOS 1.12.
#
# CDL widths: each device line is `M.. d g s b sg13_lv_nmos|sg13_lv_pmos m=1 w=W l=L ng=1` with W the
# device's total width from the sizing entry, whatever number of fingers the layout draws it with; the
# CDL does not depend on the layout. This form was chosen from runs of the kit's KLayout LVS
# (run_lvs.py, deep mode; the verdict read from its log and from its database) on two small test
# cells made in Magic batch, each an NMOS drawn through the kit's generator as nf fingers of 0.37 um
# (the generator's w is the width of one finger: its Activ came out 0.37 um tall for w 0.37 at nf 1,
# 2 and 3) plus a one-finger NMOS of 0.50 um, wired in Metal1 with a Metal2 bar joining the gates,
# ports labelled; CDL lines tried for the fingered device:
#   nf 2: matched   w=740.00n ng=1; w=740.00n ng=2; two parallel lines w=370.00n; m=2 w=370.00n
#         mismatch  w=370.00n ng=2; w=745.00n ng=1
#   nf 3: matched   w=1.11u ng=1; w=1.11u ng=3; three parallel lines w=370.00n; m=3 w=370.00n
#         mismatch  w=370.00n ng=3; w=740.00n ng=1
# The deck's CDL reader takes W as w times m and does not read ng; the extracted netlist the run wrote
# held the fingers as one device of the total width (the deck's simplify step is on by default). A
# finger width off the 5 nm grid is drawn at another width (the generator drew w 0.373333 as 0.37),
# so a total width that nf does not divide on the grid cannot match: one 5 nm step off did not.
#
# Usage:
#   tclsh netlist/thgen.tcl -cell TH22 -cells netlist/cells.json -sizing netlist/sizing.json \
#         -gnet OUT.gnet -cdl OUT.cdl
#   tclsh netlist/thgen.tcl -m 3 -weights "2 1 1 1" [-inputs "A B C D"] [-output Z] [-name TH34W2] \
#         -sizing netlist/sizing.json [-entry default] -gnet OUT.gnet -cdl OUT.cdl
#   A cell of kind inverter (cells.json: inputs (one name), output, sizing) gets the output stage alone.
#   A cell of kind fill (cells.json) gets a CDL only: a subcircuit with VDD and VSS and no devices.
# A malformed function is refused with a message naming the field, exit status 1, and nothing written
# (a weight above the threshold is not malformed: it is clamped, see above).
#
# Procs for other stages and tests:
#   ::ixthal::thgen::build name m weights inputs output sizing_entry -> .gnet dict (see gnet.tcl),
#                                         plus form (static or hysteresis) and given_weights
#   ::ixthal::thgen::build_inverter name inputs output sizing_entry -> .gnet dict of an inverter
#   ::ixthal::thgen::cdl g ?comments?       -> CDL text of a gate
#   ::ixthal::thgen::fill_cdl name          -> CDL text of a fill cell
#   ::ixthal::thgen::load_sizing path entry -> dict network -> {w W l L}
#   ::ixthal::thgen::load_cell path name    -> the cell's entry from cells.json

set ::env(PDK) ihp-sg13g2
package require json
package require cmdline

set ::ixthal_netlist_dir [file dirname [file normalize [info script]]]
source [file join $::ixthal_netlist_dir thfunc.tcl]
source [file join $::ixthal_netlist_dir gnet.tcl]

namespace eval ::ixthal::thgen {
    variable netorder {go_null hold_null fb_p go_data hold_data fb_n out_p out_n}
    # networks a sizing entry may leave out (then a stage that needs one refuses to build)
    variable netoptional {schmitt_s}
    variable stages {inverter schmitt}
}

proc ::ixthal::thgen::read_json {path what} {
    if {![file readable $path]} {
        error "thgen: cannot read $what file $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    if {![::json::validate $text] || [catch {::json::many-json2dict $text} docs] || [llength $docs] != 1} {
        error "thgen: $what file $path is not one valid JSON document"
    }
    return [lindex $docs 0]
}

# Number as short text: 1.12 -> 1.12, 0.130 -> 0.13, 2.0 -> 2.
proc ::ixthal::thgen::num {v} {
    set t [format %.6f $v]
    set t [string trimright $t 0]
    return [string trimright $t .]
}

# Sizing entry -> dict network -> {w W l L}. l is one number or a dict per network.
proc ::ixthal::thgen::load_sizing {path entry} {
    variable netorder
    variable netoptional
    set top [read_json $path sizing]
    if {[catch {dict exists $top $entry} has] || !$has} {
        error "thgen: sizing file $path has no entry '$entry'"
    }
    set e [dict get $top $entry]
    foreach k {w l} {
        if {[catch {dict exists $e $k} has] || !$has} {
            error "thgen: sizing entry '$entry' in $path has no field '$k'"
        }
    }
    set out {}
    foreach net [concat $netorder $netoptional] {
        set wd [dict get $e w]
        if {$net in $netoptional && (![catch {dict exists $wd $net} has] && !$has)} { continue }
        if {[catch {dict exists $wd $net} has] || !$has} {
            error "thgen: sizing entry '$entry' in $path: field w has no width for network $net"
        }
        set w [dict get $wd $net]
        set ld [dict get $e l]
        if {[string is double -strict $ld]} {
            set l $ld
        } elseif {![catch {dict exists $ld $net} has] && $has} {
            set l [dict get $ld $net]
        } else {
            error "thgen: sizing entry '$entry' in $path: field l has no length for network $net"
        }
        foreach {k v} [list w $w l $l] {
            if {![string is double -strict $v] || $v <= 0} {
                error "thgen: sizing entry '$entry' in $path: field $k of network $net is '$v', not a positive number"
            }
        }
        dict set out $net [dict create w [num $w] l [num $l]]
    }
    return $out
}

proc ::ixthal::thgen::load_cell {path name} {
    set top [read_json $path cells]
    if {[catch {dict exists $top cells} has] || !$has} {
        error "thgen: cells file $path has no key 'cells'"
    }
    set cells [dict get $top cells]
    if {[catch {dict exists $cells $name} has] || !$has} {
        error "thgen: cell '$name' is not in $path"
    }
    set c [dict get $cells $name]
    if {[catch {dict exists $c kind} has] || !$has} {
        error "thgen: cell '$name' in $path has no field 'kind'"
    }
    switch -- [dict get $c kind] {
        threshold {
            foreach k {m weights inputs output sizing} {
                if {![dict exists $c $k]} {
                    error "thgen: cell '$name' in $path has no field '$k'"
                }
            }
            variable stages
            if {[dict exists $c stage] && [dict get $c stage] ni $stages} {
                error "thgen: cell '$name' in $path: field stage '[dict get $c stage]' is not one of $stages"
            }
        }
        fill {
            if {![dict exists $c sites]} {
                error "thgen: cell '$name' in $path has no field 'sites'"
            }
            set s [dict get $c sites]
            if {![regexp {^[0-9]+$} $s] || $s == 0} {
                error "thgen: cell '$name' in $path: field sites '$s' is not a positive integer"
            }
        }
        inverter {
            foreach k {inputs output sizing} {
                if {![dict exists $c $k]} {
                    error "thgen: cell '$name' in $path has no field '$k'"
                }
            }
            ::ixthal::thfunc::check 1 {1} [dict get $c inputs] [dict get $c output]
        }
        default {
            error "thgen: cell '$name' in $path: field kind '[dict get $c kind]' is not threshold, inverter or fill"
        }
    }
    return $c
}

# Builder state, reset by build.
namespace eval ::ixthal::thgen {
    variable st
}

proc ::ixthal::thgen::newnode {} {
    variable st
    dict incr st nodes
    return "n[dict get $st nodes]"
}

proc ::ixthal::thgen::add {type d g s net} {
    variable st
    if {$type eq "pmos"} {
        set name "MP[dict get $st np]"
        dict incr st np
        set b [dict get $st vdd]
    } else {
        set name "MN[dict get $st nn]"
        dict incr st nn
        set b [dict get $st vss]
    }
    set sz [dict get $st sizing $net]
    dict lappend st devices [dict create name $name type $type d $d g $g s $s b $b \
        w [dict get $sz w] l [dict get $sz l] network $net]
}

# Series-parallel tree between node top (the X side) and node bot (the rail side).
proc ::ixthal::thgen::net {tree top bot type netname} {
    lassign $tree kind arg
    switch -- $kind {
        var { add $type $top $arg $bot $netname }
        or  { foreach c $arg { net $c $top $bot $type $netname } }
        and {
            set a $top
            set k [llength $arg]
            set i 0
            foreach c $arg {
                incr i
                set b [expr {$i == $k ? $bot : [newnode]}]
                net $c $a $b $type $netname
                set a $b
            }
        }
        default { error "thgen: tree node '$kind' cannot be built as a network" }
    }
}

proc ::ixthal::thgen::build {name m weights inputs output sizing {stage inverter}} {
    variable st
    variable stages
    if {$stage ni $stages} { error "thgen: output stage '$stage' is not one of $stages" }
    if {$stage eq "schmitt" && ![dict exists $sizing schmitt_s]} {
        error "thgen: output stage schmitt needs a width for network schmitt_s in the sizing entry"
    }
    ::ixthal::thfunc::check $m $weights $inputs $output
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "thgen: cell name '$name' is not a plain name (letter, then letters, digits, _)"
    }
    # normalise the integers (strict decimal), then take each weight above m as m
    scan [string trim $m] %d m
    set given {}
    foreach w $weights { scan [string trim $w] %d wi; lappend given $wi }
    set weights [::ixthal::thfunc::clamp $m $given]
    set static [::ixthal::thfunc::is_static $m $weights]
    set X X
    set VDD VDD
    set VSS VSS
    set st [dict create nodes 0 np 0 nn 0 devices {} vdd $VDD vss $VSS sizing $sizing]
    set f [::ixthal::thfunc::sp $m $weights $inputs]
    set fd [::ixthal::thfunc::dual $f]
    set allser [::ixthal::thfunc::mk and [lmap i $inputs {list var $i}]]
    set allpar [::ixthal::thfunc::mk or  [lmap i $inputs {list var $i}]]
    # go_null: all inputs in series, X to VDD
    net $allser $X $VDD pmos go_null
    if {!$static} {
        # hold_null: dual of go_data from X to node h, then Mp from h to VDD (next to the rail)
        set h [newnode]
        net $fd $X $h pmos hold_null
        add pmos $h $output $VDD fb_p
    }
    # go_data: f, X to VSS (in static form f is every input in parallel)
    net $f $X $VSS nmos go_data
    if {!$static} {
        # hold_data: all inputs in parallel from X to node k, then Mn from k to VSS (next to the rail)
        set k [newnode]
        net $allpar $X $k nmos hold_data
        add nmos $k $output $VSS fb_n
    }
    if {$stage eq "schmitt"} {
        # single-sided Schmitt stage: out_p in series (Z to s, s to VDD), out_n, Ms from s to VSS
        set s [newnode]
        add pmos $output $X $s out_p
        add pmos $s $X $VDD out_p
        add nmos $output $X $VSS out_n
        add pmos $s $output $VSS schmitt_s
    } else {
        # output inverter
        add pmos $output $X $VDD out_p
        add nmos $output $X $VSS out_n
    }
    return [dict create cell $name m $m weights $weights given_weights $given inputs $inputs output $output stage $stage \
        internal $X supplies [list $VDD $VSS] devices [dict get $st devices] \
        form [expr {$static ? "static" : "hysteresis"}] \
        go_data_form [::ixthal::thfunc::text $f] hold_null_form [::ixthal::thfunc::text $fd]]
}

# Inverter (kind inverter in cells.json): the output stage alone, out_p and out_n with the one input
# as gate and the output as drain, Y = not A, sized by the sizing entry's out_p and out_n (in the entry
# default those of the kit's sg13g2_inv_1). The gate netlist has no function or internal record: its
# kind record says what it is (netlist/gnet.tcl).
proc ::ixthal::thgen::build_inverter {name inputs output sizing} {
    variable st
    ::ixthal::thfunc::check 1 {1} $inputs $output
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "thgen: cell name '$name' is not a plain name (letter, then letters, digits, _)"
    }
    set st [dict create nodes 0 np 0 nn 0 devices {} vdd VDD vss VSS sizing $sizing]
    set a [lindex $inputs 0]
    add pmos $output $a VDD out_p
    add nmos $output $a VSS out_n
    return [dict create cell $name kind inverter inputs $inputs output $output \
        supplies [list VDD VSS] devices [dict get $st devices] form inverter]
}

# Width or length in the kit CDL's form: 740.00n below 1 um, 1.12u from 1 um up.
proc ::ixthal::thgen::cdlnum {um} {
    if {$um < 1.0} {
        return "[format %.2f [expr {$um * 1000.0}]]n"
    }
    set t [string trimright [format %.3f $um] 0]
    if {[regexp {\.[0-9]$} $t]} { append t 0 }
    if {[string index $t end] eq "."} { append t 00 }
    return "${t}u"
}

proc ::ixthal::thgen::model {type} {
    return [expr {$type eq "pmos" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
}

proc ::ixthal::thgen::cdl {g {comments {}}} {
    variable netorder
    variable netoptional
    set name [dict get $g cell]
    lassign [dict get $g supplies] vdd vss
    set out {}
    lappend out "************************************************************************"
    foreach c $comments { lappend out "* $c" }
    lappend out "************************************************************************"
    lappend out ""
    set ports [list {*}[dict get $g inputs] [dict get $g output] $vdd $vss]
    lappend out ".SUBCKT $name [join $ports]"
    set pin {}
    foreach i [dict get $g inputs] { lappend pin "$i:I" }
    lappend pin "[dict get $g output]:O" "$vdd:B" "$vss:B"
    lappend out "*.PININFO [join $pin]"
    foreach net [concat $netorder $netoptional] {
        set first 1
        foreach d [dict get $g devices] {
            if {[dict get $d network] ne $net} { continue }
            if {$first} { lappend out "* network $net"; set first 0 }
            lappend out [format "%s %s %s %s %s %s m=1 w=%s l=%s ng=1" \
                [dict get $d name] [dict get $d d] [dict get $d g] [dict get $d s] [dict get $d b] \
                [model [dict get $d type]] [cdlnum [dict get $d w]] [cdlnum [dict get $d l]]]
        }
    }
    lappend out ".ENDS"
    return "[join $out \n]\n"
}

proc ::ixthal::thgen::fill_cdl {name {comments {}}} {
    set out {}
    lappend out "************************************************************************"
    foreach c $comments { lappend out "* $c" }
    lappend out "************************************************************************"
    lappend out ""
    lappend out ".SUBCKT $name VDD VSS"
    lappend out "*.PININFO VDD:B VSS:B"
    lappend out ".ENDS"
    return "[join $out \n]\n"
}

# Comment lines on weights above the threshold, or nothing when none was clamped.
proc ::ixthal::thgen::clamp_comment {g} {
    if {![dict exists $g given_weights] || [dict get $g given_weights] eq [dict get $g weights]} { return {} }
    return [list "Weights as given: [dict get $g given_weights]. A weight above the threshold [dict get $g m] is taken as [dict get $g m]" \
        "(the same function): built with weights [dict get $g weights]."]
}

proc ::ixthal::thgen::is_static_gate {g} {
    return [expr {[dict exists $g form] && [dict get $g form] eq "static"}]
}

proc ::ixthal::thgen::gnet_comments {g entry} {
    if {[dict get $g form] eq "inverter"} {
        return [list "Ixthal gate netlist of [dict get $g cell], written by netlist/thgen.tcl: an inverter," \
            "[dict get $g output] = not [dict get $g inputs], out_p and out_n of sizing entry '$entry'."]
    }
    set out [list \
        "Ixthal gate netlist of [dict get $g cell], written by netlist/thgen.tcl from its threshold function." \
        "f = (sum w_i x_i >= [dict get $g m]), weights [dict get $g weights], sizing entry '$entry'."]
    lappend out {*}[clamp_comment $g]
    if {[is_static_gate $g]} {
        lappend out \
            "Static form: every input alone reaches the threshold, so f is the OR of the inputs and the gate has" \
            "nothing to hold. go_data (NMOS in parallel, X to VSS) and go_null (PMOS in series, X to VDD) form a" \
            "NOR driving the output inverter; no hold networks, no feedback pair." \
            "go_data form: [dict get $g go_data_form]."
    } else {
        lappend out \
            "Structure: NCL soft-error paper (Kuang et al.), section IV.A, threshold-gate structure figure." \
            "go_data form: [dict get $g go_data_form]; hold_null form (its dual): [dict get $g hold_null_form]." \
            "Feedback next to the rails: fb_p (Mp, gate [dict get $g output]) between VDD and hold_null;" \
            "fb_n (Mn, gate [dict get $g output]) between hold_data and VSS."
    }
    lappend out {*}[stage_comment $g]
    return $out
}

# Comment lines on a Schmitt output stage, or nothing for the plain inverter.
proc ::ixthal::thgen::stage_comment {g} {
    if {![dict exists $g stage] || [dict get $g stage] ne "schmitt"} { return {} }
    return [list "Output stage: single-sided Schmitt stage (NCL soft-error paper, section IV.A, Schmitt-trigger figure):" \
        "out_p two PMOS in series (gate X), out_n one NMOS (gate X), Ms (schmitt_s, PMOS, gate [dict get $g output]) from" \
        "the out_p midpoint to VSS: it lowers the input-falling threshold, against X dipping while [dict get $g output] is low."]
}

proc ::ixthal::thgen::cdl_comments {g entry} {
    if {[dict get $g form] eq "inverter"} {
        return [list "Ixthal cell [dict get $g cell]: CDL written by netlist/thgen.tcl from its function" \
            "[dict get $g output] = !([dict get $g inputs]) (an inverter), sizing entry '$entry', networks out_p and out_n" \
            "(never from a layout). Ports: input, output, VDD, VSS."]
    }
    set out [list \
        "Ixthal cell [dict get $g cell]: CDL written by netlist/thgen.tcl from the threshold function" \
        "m=[dict get $g m] weights {[dict get $g weights]}, sizing entry '$entry' (never from a layout)."]
    lappend out {*}[clamp_comment $g]
    if {[is_static_gate $g]} {
        lappend out "go_data form: [dict get $g go_data_form]. Static form (every input alone reaches the threshold):" \
            "a NOR and the output inverter, no hold networks, no feedback pair."
    } else {
        lappend out "go_data form: [dict get $g go_data_form]. Feedback devices next to the rails."
    }
    lappend out {*}[stage_comment $g]
    lappend out "Each w is the device's total width, whatever number of fingers the layout draws it with." \
        "Ports: inputs, output, VDD, VSS."
    return $out
}

# Write text to path through a temporary file in the same folder.
proc ::ixthal::thgen::put {path text} {
    file mkdir [file dirname $path]
    set tmp "$path.tmp[pid]"
    set f [open $tmp w]
    fconfigure $f -translation lf
    puts -nonewline $f $text
    close $f
    file rename -force $tmp $path
}

proc ::ixthal::thgen::main {argv} {
    set opts {
        {cell.arg   ""  "cell name in the cells file"}
        {cells.arg  ""  "cells file (netlist/cells.json)"}
        {sizing.arg ""  "sizing file (netlist/sizing.json)"}
        {entry.arg  ""  "sizing entry (default: the cell's, or 'default')"}
        {m.arg      ""  "threshold"}
        {weights.arg "" "weights w1..wn"}
        {inputs.arg ""  "input names (default A B C D ...)"}
        {output.arg ""  "output name (default Z)"}
        {name.arg   ""  "cell name (default THmn[Ww..])"}
        {gnet.arg   ""  "gate netlist to write"}
        {cdl.arg    ""  "CDL to write"}
    }
    set usage "tclsh thgen.tcl (-cell NAME -cells FILE | -m M -weights {W..} \[-inputs {..}\] \[-output Z\] \[-name N\]) -sizing FILE \[-entry E\] \[-gnet F\] \[-cdl F\]"
    if {[catch {::cmdline::getoptions argv $opts $usage} o]} {
        error "thgen: bad command line\n$o"
    }
    if {[llength $argv]} {
        error "thgen: unexpected arguments: $argv"
    }
    set gnet [dict get $o gnet]
    set cdlf [dict get $o cdl]
    if {$gnet eq {} && $cdlf eq {}} {
        error "thgen: nothing to write: give -gnet and/or -cdl"
    }
    set entry [dict get $o entry]
    if {[dict get $o cell] ne {}} {
        if {[dict get $o m] ne {} || [dict get $o weights] ne {} || [dict get $o inputs] ne {} || [dict get $o output] ne {} || [dict get $o name] ne {}} {
            error "thgen: give either -cell (with -cells) or -m/-weights, not both"
        }
        if {[dict get $o cells] eq {}} { error "thgen: -cell needs -cells FILE" }
        set name [dict get $o cell]
        set c [load_cell [dict get $o cells] $name]
        if {[dict get $c kind] eq "fill"} {
            if {$gnet ne {}} {
                error "thgen: cell $name is a fill cell (no devices): it has no gate netlist; drop -gnet"
            }
            put $cdlf [fill_cdl $name [list \
                "Ixthal cell $name: fill, [dict get $c sites] site(s), no devices." \
                "CDL written by netlist/thgen.tcl from netlist/cells.json. Ports: VDD, VSS."]]
            return
        }
        if {[dict get $c kind] eq "inverter"} {
            if {$entry eq {}} { set entry [dict get $c sizing] }
            set g [build_inverter $name [dict get $c inputs] [dict get $c output] \
                [load_sizing [dict get $o sizing] $entry]]
            set gtext [::ixthal::gnet::text $g [gnet_comments $g $entry]]
            ::ixthal::gnet::parse $gtext "generated $name"
            set ctext [cdl $g [cdl_comments $g $entry]]
            if {$gnet ne {}} { put $gnet $gtext }
            if {$cdlf ne {}} { put $cdlf $ctext }
            return
        }
        set m [dict get $c m]
        set weights [dict get $c weights]
        set inputs [dict get $c inputs]
        set output [dict get $c output]
        if {$entry eq {}} { set entry [dict get $c sizing] }
        if {[dict exists $c stage]} { set stage [dict get $c stage] }
    } else {
        if {[dict get $o m] eq {} && [dict get $o weights] eq {}} {
            error "thgen: give -cell NAME -cells FILE, or -m and -weights"
        }
        set m [dict get $o m]
        set weights [dict get $o weights]
        set inputs [dict get $o inputs]
        set output [dict get $o output]
        if {$output eq {}} { set output Z }
        if {$inputs eq {}} {
            if {[catch {llength $weights} nw]} { set nw 0 }
            set inputs [lrange {A B C D E F G H} 0 [expr {$nw - 1}]]
            if {$nw > 8} { set inputs {} }
        }
        ::ixthal::thfunc::check $m $weights $inputs $output
        set name [dict get $o name]
        # the default name is that of the clamped weights (a weight above m taken as m)
        if {$name eq {}} {
            scan [string trim $m] %d mi
            set name [::ixthal::thfunc::name $mi [::ixthal::thfunc::clamp $m $weights]]
        }
    }
    if {$entry eq {}} { set entry default }
    if {[dict get $o sizing] eq {}} { error "thgen: -sizing FILE is required" }
    set sizing [load_sizing [dict get $o sizing] $entry]
    if {![info exists stage]} { set stage inverter }
    set g [build $name $m $weights $inputs $output $sizing $stage]
    # everything is checked before anything is written
    set gtext [::ixthal::gnet::text $g [gnet_comments $g $entry]]
    ::ixthal::gnet::parse $gtext "generated $name"
    set ctext [cdl $g [cdl_comments $g $entry]]
    if {$gnet ne {}} { put $gnet $gtext }
    if {$cdlf ne {}} { put $cdlf $ctext }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::ixthal::thgen::main $::argv} msg]} {
        puts stderr $msg
        exit 1
    }
    exit 0
}
