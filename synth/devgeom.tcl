# Geometry of a generated device, read from the .mag text that Magic saves for the kit generator's
# cell (rectangles per paint type, in Magic's internal units). Pure Tcl, so tests run it in tclsh.
#
# Returns a dict, lengths in um relative to the generated cell's origin:
#   act     {x0 y0 x1 y1}   the Activ (ndiff/pdiff and the channel) bounding box
#   sdx     {x ...}         source/drain contact centres, left to right (nf + 1 of them)
#   sd_m1   {{x0 y0 x1 y1} ...}  the Metal1 over each source/drain (with its contact)
#   gx      {x ...}         gate centres, left to right (nf)
#   gate_m1 {{x0 y0 x1 y1} ...}  the Metal1 over each gate contact
namespace eval ::ixthal::devgeom {
    # Magic paint types of the kit's tech file that carry Metal1, Activ, and a channel.
    variable m1_types  {metal1 ndiffc pdiffc polycont}
    variable act_types {ndiff pdiff nmos pmos ndiffc pdiffc}
    variable sdc_types {ndiffc pdiffc}
    variable gate_types {nmos pmos}
}

# Rectangles per type from .mag text; unit: um per Magic internal unit.
proc ::ixthal::devgeom::rects {text unit} {
    set out [dict create]
    set type {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> t]} { set type $t; continue }
        if {$type ne {} && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend out $type [list [expr {$a * $unit}] [expr {$b * $unit}] [expr {$c * $unit}] [expr {$d * $unit}]]
        }
    }
    return $out
}

# The bounding boxes of touching groups of rectangles, sorted by their centre x.
proc ::ixthal::devgeom::boxes {rs} {
    set out {}
    foreach grp [::ixthal::geom::groups $rs] {
        set b [Bbox [lmap i $grp {lindex $rs $i}]]
        lappend out $b
    }
    return [lsort -real -command {apply {{a b} {
        expr {([lindex $a 0] + [lindex $a 2]) - ([lindex $b 0] + [lindex $b 2]) < 0 ? -1 : 1}
    }}} $out]
}

proc ::ixthal::devgeom::Bbox {rs} {
    set x0 {}; set y0 {}; set x1 {}; set y1 {}
    foreach r $rs {
        lassign $r a b c d
        if {$x0 eq {} || $a < $x0} { set x0 $a }
        if {$y0 eq {} || $b < $y0} { set y0 $b }
        if {$x1 eq {} || $c > $x1} { set x1 $c }
        if {$y1 eq {} || $d > $y1} { set y1 $d }
    }
    return [list $x0 $y0 $x1 $y1]
}

proc ::ixthal::devgeom::parse {text unit nf} {
    variable m1_types; variable act_types; variable sdc_types; variable gate_types
    set r [rects $text $unit]
    set pick {apply {{r types} {
        set out {}
        foreach t $types { if {[dict exists $r $t]} { lappend out {*}[dict get $r $t] } }
        return $out
    }}}
    set act [Bbox [{*}$pick $r $act_types]]
    set sdc [boxes [{*}$pick $r $sdc_types]]
    set gates [boxes [{*}$pick $r $gate_types]]
    if {[llength $sdc] != $nf + 1 || [llength $gates] != $nf} {
        error "devgeom: expected [expr {$nf + 1}] source/drain contacts and $nf gates, found [llength $sdc] and [llength $gates]"
    }
    set sdx [lmap b $sdc {expr {([lindex $b 0] + [lindex $b 2]) / 2.0}}]
    set gx [lmap b $gates {expr {([lindex $b 0] + [lindex $b 2]) / 2.0}}]
    # Metal1 groups: the ones over a source/drain contact, and the ones over a gate contact
    set m1 [boxes [{*}$pick $r $m1_types]]
    set sd_m1 {}
    foreach x $sdx {
        set hit {}
        lassign $act ax0 ay0 ax1 ay1
        foreach b $m1 {
            lassign $b bx0 by0 bx1 by1
            if {$bx0 < $x && $bx1 > $x && $by0 < $ay1 && $by1 > $ay0} { set hit $b }
        }
        if {$hit eq {}} { error "devgeom: no Metal1 over the source/drain contact at x $x" }
        lappend sd_m1 $hit
    }
    set gate_m1 {}
    foreach x $gx {
        set hit {}
        foreach b $m1 {
            if {$b in $sd_m1} continue
            if {[lindex $b 0] < $x && [lindex $b 2] > $x} { set hit $b }
        }
        lappend gate_m1 $hit
    }
    return [dict create act $act sdx $sdx sd_m1 $sd_m1 gx $gx gate_m1 $gate_m1]
}
