# Cell planning: columns, terminals, routing and the list of shapes to paint. Pure Tcl: the
# device geometry measured in Magic comes in as a dict, so the plan runs in tclsh too.
#
# Shapes are {magic_type x1 y1 x2 y2}; labels are {name x1 y1 x2 y2 class use index}.
namespace eval ::ixthal::plan {}

proc ::ixthal::plan::T {key} {
    upvar #0 ::ixthal::plan::tmpl t
    if {![dict exists $t $key]} { error "plan: template value '$key' is missing" }
    return [dict get $t $key]
}

# devgeom: device name -> dict with (relative to the gate-contact centre, in um)
#   act_x0 act_x1 act_y0 act_y1 (source/drain Activ), sdc_x1 (outer x of the right contact), sdc_y0 sdc_y1
proc ::ixthal::plan::cell {g tmpl_ devgeom} {
    variable tmpl $tmpl_
    set site [T site]; set track [T track]; set H [T height]
    set devs [dict get $g devices]
    set devmap [dict create]
    foreach d $devs { dict set devmap [dict get $d name] $d }
    set supplies [dict get $g supplies]
    lassign $supplies vdd vss
    # check sizes against the rows
    foreach d $devs {
        set w [dict get $d w]
        set max [expr {[dict get $d type] eq "nmos" ? [T wn_max] : [T wp_max]}]
        if {$w > $max + [::ixthal::geom::eps]} {
            error "plan: device [dict get $d name] W $w exceeds the template's row ($max um)"
        }
    }
    set nchains [::ixthal::order::chains [lmap d $devs {expr {[dict get $d type] eq "nmos" ? $d : [continue]}}]]
    set pchains [::ixthal::order::chains [lmap d $devs {expr {[dict get $d type] eq "pmos" ? $d : [continue]}}]]
    set tried {}
    set nv [::ixthal::order::variants $nchains]
    set pv [::ixthal::order::variants $pchains]
    foreach nc $nv {
        foreach pc $pv {
            for {set netorder_rot 0} {$netorder_rot < [T route_orders]} {incr netorder_rot} {
                set r [Attempt $g $devmap $nc $pc $netorder_rot $devgeom]
                if {[dict get $r ok]} { return $r }
                lappend tried [dict get $r why]
            }
        }
    }
    error "plan: no placement of [dict get $g cell] routed ([llength $tried] tried; first: [lindex $tried 0])"
}

proc ::ixthal::plan::Attempt {g devmap nchains pchains rot devgeom} {
    set site [T site]; set track [T track]; set H [T height]; set J [T tracks]
    lassign [dict get $g supplies] vdd vss
    set ncols [::ixthal::order::columns $nchains $devmap [list $vdd $vss]]
    set pcols [::ixthal::order::columns $pchains $devmap [list $vdd $vss]]
    set last 0
    foreach c [concat $ncols $pcols] { set last [expr {max($last, [lindex $c 0])}] }
    set K [expr {$last + 1}]
    set p [::ixthal::route::new $K $J [T route_via_cost] [T route_passes] \
               [T route_pres_first] [T route_pres_growth]]
    foreach r [T rows_m1] { dict set p rowm1 $r 1 }
    # terminals and fixed Metal1 nodes
    set rowsn [T rows_nsd]; set rowsp [T rows_psd]
    set topm1 [lindex [lsort -integer [T rows_m1]] end]
    foreach {cols kind} [list $ncols n $pcols p] {
        foreach c $cols {
            lassign $c k what net dev
            if {$what eq "gate"} {
                set j [T [expr {$kind eq "n" ? "row_ngate" : "row_pgate"}]]
                ::ixthal::route::m1node p $k $j $net 1
                ::ixthal::route::terminal p $net [list [list $k $j]]
            } else {
                set rows [expr {$kind eq "n" ? $rowsn : $rowsp}]
                set nodes {}
                foreach j $rows {
                    ::ixthal::route::m1node p $k $j $net 1
                    lappend nodes [list $k $j]
                }
                if {$net in [list $vdd $vss]} {
                    # supply columns run to their rail in Metal1: block the Metal1 row they cross
                    if {$net eq $vdd && $kind eq "p"} {
                        for {set j [expr {[lindex $rows end] + 1}]} {$j < $J} {incr j} {
                            ::ixthal::route::m1node p $k $j $net 0
                        }
                    }
                    continue
                }
                ::ixthal::route::terminal p $net $nodes
                # a P stub may continue in Metal1 to the free row just above it
                if {$kind eq "p" && $topm1 == [lindex $rows end] + 1} {
                    ::ixthal::route::m1join p $k [lindex $rows end] $topm1
                }
            }
        }
    }
    # a one-node terminal (gate pad, NMOS source/drain) of a net to be routed is reached only
    # through the Via1 above it: keep that Metal2 node for its net
    dict for {net ts} [dict get $p terms] {
        if {[llength $ts] < 2} continue
        foreach t $ts {
            if {[llength $t] == 1} { ::ixthal::route::reserve p 2 {*}[lindex $t 0] $net }
        }
    }
    # free Metal1 routing rows; Via1 only where the template's pad fits (ViaRowOk)
    foreach j [T rows_m1] {
        set vok [ViaRowOk $j]
        for {set k 1} {$k < $K} {incr k} {
            if {![dict exists $p m1 [::ixthal::route::key 1 $k $j]]} {
                ::ixthal::route::m1node p $k $j "" $vok
            }
        }
    }
    # nets to route: those with two or more terminals, longest span first, rotated by rot
    set nets {}
    dict for {net ts} [dict get $p terms] {
        if {[llength $ts] >= 2} {
            set ks [lmap t $ts {lindex $t 0 0}]
            lappend nets [list $net [expr {[tcl::mathfunc::max {*}$ks] - [tcl::mathfunc::min {*}$ks]}]]
        }
    }
    set nets [lmap x [lsort -index 1 -integer -decreasing [lsort -index 0 $nets]] {lindex $x 0}]
    if {[llength $nets]} {
        set rot [expr {$rot % [llength $nets]}]
        set nets [concat [lrange $nets $rot end] [lrange $nets 0 $rot-1]]
    }
    if {[catch {::ixthal::route::run p $nets} err]} {
        return [dict create ok 0 why $err]
    }
    # pins: one access point per signal port, chosen among the routed net's Metal1 nodes
    set ports [concat [dict get $g inputs] [list [dict get $g output]]]
    set pins [dict create]
    foreach net $ports {
        set spot [PinSpot $p $net]
        if {$spot eq {}} {
            return [dict create ok 0 why "no pin spot for $net"]
        }
        dict set pins $net $spot
    }
    return [dict create ok 1 K $K ncols $ncols pcols $pcols routes [dict get $p routes] pins $pins \
                problem $p nchains $nchains pchains $pchains]
}

# A Via1 pad on routing row j must keep M1.b to the fixed Metal1 of the rows around it: the ring
# segments, the rails and the stub tops.
proc ::ixthal::plan::ViaRowOk {j} {
    set track [T track]; set H [T height]
    set y [expr {$j * $track}]
    set lo [expr {$y - [T m1_pad_y] / 2.0}]
    set hi [expr {$y + [T m1_pad_y] / 2.0}]
    set b [::ixthal::rules::get M1_b]
    foreach edge [FixedM1Edges] {
        lassign $edge e0 e1
        set e [::ixthal::geom::eps]
        if {$hi + $b > $e0 + $e && $lo - $b < $e1 - $e} { return 0 }
    }
    return 1
}

# y-extents of the fixed Metal1 strips that run across the cell: rails and ring segments.
proc ::ixthal::plan::FixedM1Edges {} {
    set track [T track]; set H [T height]
    set rw [expr {[T rail_w] / 2.0}]
    set mw [expr {[T ring_m1_w] / 2.0}]
    set out [list [list [expr {-$rw}] $rw] [list [expr {$H - $rw}] [expr {$H + $rw}]]]
    foreach j [list [T row_nring_top] [T row_pring_bot]] {
        lappend out [list [expr {$j * $track - $mw}] [expr {$j * $track + $mw}]]
    }
    return $out
}

# Choose a pin access point for a port among the net's Metal1 nodes where a Via1 may land and no
# other net has a Via1 on a neighbouring column: first where the Metal2 above is free, then where
# it is the net's own; nearest the cell's middle row, then leftmost.
proc ::ixthal::plan::PinSpot {p net} {
    set mid [expr {[T tracks] / 2}]
    set cands {}
    dict for {key owner} [dict get $p owner] {
        if {$owner ne $net} continue
        lassign [split $key ,] l k j
        if {$l != 1} continue
        if {![dict exists $p via_ok $key] || ![dict get $p via_ok $key]} continue
        set busy 0
        foreach dk {-1 1} {
            set nk "[expr {$k + $dk}],$j"
            if {[dict exists $p vias $nk] && [dict get $p vias $nk] ne $net} { set busy 1 }
        }
        if {$busy} continue
        set o2 [::ixthal::route::OwnerOf $p [::ixthal::route::key 2 $k $j]]
        if {$o2 eq ""} { set rank 0 } elseif {$o2 eq $net} { set rank 1 } else continue
        lappend cands [list $k $j $rank [expr {abs($j - $mid)}]]
    }
    if {![llength $cands]} { return {} }
    set best [lindex [lsort -index 2 -integer [lsort -index end -integer [lsort -index 1 -integer [lsort -index 0 -integer $cands]]]] 0]
    # the pin is drawn on Metal1 where the Metal2 above is free, else on the net's own Metal2 pad
    return [list [lindex $best 0] [lindex $best 1] [expr {[lindex $best 2] ? "metal2" : "metal1"}]]
}
