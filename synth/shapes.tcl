# From a plan to the shapes the synthesiser paints: rails, tie rings, NWell, the Metal1 that joins
# device contacts to the routing grid, the routed wires and vias, the pins; and the checks the
# planner runs on its own shapes before anything is drawn (spacing between nets, minimum area).
# Shapes are {magic_type x1 y1 x2 y2}; wiring shapes that carry a net are {layer net x1 y1 x2 y2}
# with layer 1 (Metal1) or 2 (Metal2). Pure Tcl.
namespace eval ::ixthal::shapes {}

proc ::ixthal::shapes::T {key} { return [::ixthal::plan::T $key] }
proc ::ixthal::shapes::S {v} { return [::ixthal::geom::snap $v] }
proc ::ixthal::shapes::Rect {x0 y0 x1 y1} { return [list [S $x0] [S $y0] [S $x1] [S $y1]] }

# Positions (x) of the Cont on an inner ring segment of a cell W um wide: the two corners, and
# between them as few as keep every gap within the template's ring_cnt_gap_max. `avoid` lists x
# ranges {a b} where a Cont's Metal1 may not stand (gate straps); a position is moved to the
# nearest allowed x on the site grid. Returns the list, or an error naming the gap it cannot close.
proc ::ixthal::shapes::ring_contacts {W avoid} {
    set site [T site]
    set gap [T ring_cnt_gap_max]
    set xs [list 0 $W]
    set n [expr {int(ceil($W / $gap - [::ixthal::geom::tiny]))}]
    if {$n <= 1} { return [list [S 0] [S $W]] }
    set K [expr {int(round($W / $site))}]
    set out [list [S 0]]
    for {set i 1} {$i < $n} {incr i} {
        set want [expr {$W * $i / double($n)}]
        set best {}
        for {set k 1} {$k < $K} {incr k} {
            set x [expr {$k * $site}]
            set ok 1
            foreach a $avoid { if {$x > [lindex $a 0] && $x < [lindex $a 1]} { set ok 0; break } }
            if {!$ok} continue
            if {$best eq {} || abs($x - $want) < abs($best - $want)} { set best $x }
        }
        if {$best eq {}} { error "shapes: no place for a ring contact near x $want" }
        lappend out [S $best]
    }
    lappend out [S $W]
    set out [lsort -real -unique $out]
    for {set i 1} {$i < [llength $out]} {incr i} {
        if {[lindex $out $i] - [lindex $out $i-1] > $gap + [::ixthal::geom::tiny]} {
            error "shapes: ring contacts at [lindex $out $i-1] and [lindex $out $i] are more than $gap um apart"
        }
    }
    return $out
}

# Rails, rings and NWell for a cell K sites wide. Returns {shapes wires}: Magic shapes, and the
# Metal1 of the rails and rings as wiring shapes (VSS for the ptap1 ring, VDD for the ntap1 ring).
# ncnt/pcnt: Cont positions on the inner segments (ring_contacts); for a cell too narrow to leave
# Act.b inside a ring (a one-site fill) solid tie blocks are drawn instead of a ring.
proc ::ixthal::shapes::frame {K vdd vss {ncnt {}} {pcnt {}}} {
    set out {}
    set wires {}
    set site [T site]; set track [T track]; set H [T height]
    set W [expr {$K * $site}]
    set hw [expr {[T tie_w] / 2.0}]
    set rw [expr {[T rail_w] / 2.0}]
    set mw [expr {[T ring_m1_w] / 2.0}]
    set c [::ixthal::rules::get Cnt_a]
    set cap [::ixthal::rules::get M1_c1]
    set cgap [expr {$c + [::ixthal::rules::get Cnt_b]}]
    set yn [T nring_y]
    set yp [T pring_y]
    set solid [expr {$W - 2 * $hw < [::ixthal::rules::get Act_b]}]
    if {![llength $ncnt]} { set ncnt [list 0 $W] }
    if {![llength $pcnt]} { set pcnt [list 0 $W] }
    lappend out [list nwell {*}[Rect [expr {-[T nwell_side]}] [T nwell_lo] [expr {$W + [T nwell_side]}] [T nwell_hi]]]
    # rails
    # rails: they run half a rail width past the side edges, over the corner contacts, and overlap
    # the abutted cell's rail
    set rb [::ixthal::geom::segment 0 0 $W 0 $rw]
    set rt [::ixthal::geom::segment 0 $H $W $H $rw]
    lappend out [list metal1 {*}$rb] [list metal1 {*}$rt]
    lappend wires [list 1 $vss {*}$rb] [list 1 $vdd {*}$rt]
    foreach {diff cont y0 y1 net inner innercnt} [list psd psc 0 $yn $vss $yn $ncnt nsd nsc $yp $H $vdd $yp $pcnt] {
        if {$solid} {
            lappend out [list $diff {*}[::ixthal::geom::segment 0 $y0 $W $y1 $hw]]
        } else {
            lappend out [list $diff {*}[::ixthal::geom::segment 0 $y0 $W $y0 $hw]]
            lappend out [list $diff {*}[::ixthal::geom::segment 0 $y1 $W $y1 $hw]]
            lappend out [list $diff {*}[::ixthal::geom::segment 0 $y0 0 $y1 $hw]]
            lappend out [list $diff {*}[::ixthal::geom::segment $W $y0 $W $y1 $hw]]
        }
        # side straps: Metal1 over the side contacts, with the M1.c1 endcap past the corner contact
        set ylo [expr {$y0 == 0 ? $y0 : $y0 - $c / 2.0 - $cap}]
        set yhi [expr {abs($y1 - $H) < [::ixthal::geom::eps] ? $y1 : $y1 + $c / 2.0 + $cap}]
        foreach x [list 0 $W] {
            set r [Rect [expr {$x - $mw}] $ylo [expr {$x + $mw}] $yhi]
            lappend out [list metal1 {*}$r]
            lappend wires [list 1 $net {*}$r]
        }
        # contacts under the rail: on the site grid
        set yr [expr {$y0 == 0 ? $y0 : $y1}]
        for {set k 0} {$k <= $K} {incr k} {
            lappend out [list $cont {*}[::ixthal::geom::centred [expr {$k * $site}] $yr $c $c]]
        }
        # contacts on the inner segment: corners and the latch-up positions, with their Metal1
        foreach x $innercnt {
            lappend out [list $cont {*}[::ixthal::geom::centred $x $inner $c $c]]
            if {$x > [::ixthal::geom::eps] && $x < $W - [::ixthal::geom::eps]} {
                set pw [expr {$c + 2 * $cap}]
                set ph [expr {max($c, [::ixthal::rules::get M1_d] / $pw)}]
                set r [::ixthal::geom::centred $x $inner $pw [expr {ceil($ph / [::ixthal::rules::get grid]) * [::ixthal::rules::get grid]}]]
                lappend out [list metal1 {*}$r]
                lappend wires [list 1 $net {*}$r]
            }
        }
        # contacts on the side segments: on the track grid, clear of the corner contacts
        for {set j 1} {$j < [T tracks]} {incr j} {
            set y [expr {$j * $track}]
            if {$y < $y0 + $cgap - [::ixthal::geom::tiny] || $y > $y1 - $cgap + [::ixthal::geom::tiny]} continue
            foreach x [list 0 $W] {
                lappend out [list $cont {*}[::ixthal::geom::centred $x $y $c $c]]
            }
        }
    }
    return [list $out $wires]
}

# Metal1 of the devices and the straps that join them to the grid. insts: the plan's instances
# {row net_of_sd gate_nets origin_x origin_y geom} (see plan.tcl). Returns wiring shapes.
#   - each source/drain's Metal1 (from the generator), and a strap of the same width over the
#     row's terminal rows (signal nets) or down/up to the centre line of the rail (supplies);
#   - each gate contact's Metal1, and a strap to the row's gate terminal row.
proc ::ixthal::shapes::devices {insts vdd vss} {
    set H [T height]
    set track [T track]
    set out {}
    foreach in $insts {
        lassign $in row sdnets gnets ox oy geom
        set sdrows [::ixthal::plan::sd_rows $row]
        set grow [::ixthal::plan::gate_row $row]
        set py [T m1_pad_y]
        foreach r [dict get $geom sd_m1] net $sdnets {
            lassign $r x0 y0 x1 y1
            set x0 [expr {$x0 + $ox}]; set x1 [expr {$x1 + $ox}]
            set y0 [expr {$y0 + $oy}]; set y1 [expr {$y1 + $oy}]
            lappend out [list 1 $net {*}[Rect $x0 $y0 $x1 $y1]]
            if {$net eq $vss && $row eq "n"} {
                lappend out [list 1 $net {*}[Rect $x0 0 $x1 $y1]]
            } elseif {$net eq $vdd && $row eq "p"} {
                lappend out [list 1 $net {*}[Rect $x0 $y0 $x1 $H]]
            } else {
                set lo $y0; set hi $y1
                foreach j $sdrows {
                    set lo [expr {min($lo, $j * $track - $py / 2.0)}]
                    set hi [expr {max($hi, $j * $track + $py / 2.0)}]
                }
                lappend out [list 1 $net {*}[Rect $x0 $lo $x1 $hi]]
            }
        }
        foreach r [dict get $geom gate_m1] net $gnets {
            lassign $r x0 y0 x1 y1
            set x0 [expr {$x0 + $ox}]; set x1 [expr {$x1 + $ox}]
            set y0 [expr {$y0 + $oy}]; set y1 [expr {$y1 + $oy}]
            set yg [expr {$grow * $track}]
            lappend out [list 1 $net {*}[Rect $x0 $y0 $x1 $y1]]
            # the strap: template gate_strap_w wide, from the contact's Metal1 to the gate row's pad
            set xc [expr {($x0 + $x1) / 2.0}]; set sw [expr {[T gate_strap_w] / 2.0}]
            lappend out [list 1 $net {*}[Rect [expr {$xc - $sw}] [expr {min($y0, $yg - $py / 2.0)}] [expr {$xc + $sw}] [expr {max($y1, $yg + $py / 2.0)}]]]
        }
    }
    return $out
}

# Routed wires and vias: routes is a dict net -> {nodes edges pin}; where: proc giving
# {layer x y} of a node. Returns wiring shapes; vias also as Magic via1 shapes in `vias`.
proc ::ixthal::shapes::routes {routes wherecmd} {
    set out {}
    set vias {}
    set m1h [expr {[T m1_w] / 2.0}]
    set m2h [expr {[T m2_w] / 2.0}]
    set v [T v1_area]
    dict for {net r} $routes {
        foreach e [dict get $r edges] {
            lassign [{*}$wherecmd [lindex $e 0]] l1 x1 y1
            lassign [{*}$wherecmd [lindex $e 1]] l2 x2 y2
            if {$l1 != $l2} {
                lappend out [list 1 $net {*}[::ixthal::geom::centred $x1 $y1 [T m1_pad_x] [T m1_pad_y]]]
                lappend out [list 2 $net {*}[::ixthal::geom::centred $x1 $y1 [T m2_pad_x] [T m2_pad_y]]]
                lappend vias [list via1 {*}[::ixthal::geom::centred $x1 $y1 $v $v]]
            } else {
                set hw [expr {$l1 == 1 ? $m1h : $m2h}]
                lappend out [list $l1 $net {*}[::ixthal::geom::segment $x1 $y1 $x2 $y2 $hw]]
            }
        }
        if {[dict get $r pin] ne {}} {
            lassign [{*}$wherecmd [dict get $r pin]] l x y
            lappend out [list $l $net {*}[::ixthal::geom::centred $x $y [T pin_w] [T pin_h]]]
        }
    }
    return [list $out $vias]
}

# Distance between two rectangles {x0 y0 x1 y1} (Euclidean; 0 when touching or overlapping).
proc ::ixthal::shapes::dist {a b} { return [::ixthal::route::Dist $a $b] }

# Same-net gaps below the layer's spacing are filled with a bridge: the rectangle between the two
# shapes over the part where they face each other (or, for shapes that face only diagonally, the
# rectangle between their nearest corners, as wide as the layer's minimum width). A gap whose
# rectangle the net's other shapes already cover is no gap. Repeats with the added bridges until no
# gap is left. Returns the added wiring shapes.
proc ::ixthal::shapes::bridges {wires} {
    set added {}
    set sp(1) [::ixthal::rules::get M1_b]; set sp(2) [::ixthal::rules::get Mn_b]
    set mw(1) [::ixthal::rules::get M1_a]; set mw(2) [::ixthal::rules::get Mn_a]
    set by [dict create]
    foreach w $wires { dict lappend by "[lindex $w 0] [lindex $w 1]" [lrange $w 2 end] }
    dict for {key rs} $by {
        lassign $key la na
        set from 0
        for {set round 0} {$round <= [llength $rs]} {incr round} {
            set new {}
            set n [llength $rs]
            for {set i 0} {$i < $n} {incr i} {
                lassign [lindex $rs $i] ax0 ay0 ax1 ay1
                for {set j [expr {max($i + 1, $from)}]} {$j < $n} {incr j} {
                    lassign [lindex $rs $j] bx0 by0 bx1 by1
                    set d [dist [list $ax0 $ay0 $ax1 $ay1] [list $bx0 $by0 $bx1 $by1]]
                    if {$d <= 0 || $d >= $sp($la) - [::ixthal::geom::tiny]} continue
                    set r [Bridge [list $ax0 $ay0 $ax1 $ay1] [list $bx0 $by0 $bx1 $by1] $mw($la)]
                    if {[Covered $r [concat $rs $new]]} continue
                    lappend new $r
                }
            }
            if {![llength $new]} break
            set from $n
            foreach r $new { lappend added [list $la $na {*}$r] }
            lappend rs {*}$new
        }
    }
    return $added
}

# The rectangle between two shapes with a gap (see bridges).
proc ::ixthal::shapes::Bridge {a b minw} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set ox0 [expr {max($ax0, $bx0)}]; set ox1 [expr {min($ax1, $bx1)}]
    set oy0 [expr {max($ay0, $by0)}]; set oy1 [expr {min($ay1, $by1)}]
    if {$ox1 > $ox0} {
        # facing in y: over the x overlap, widened to the minimum width inside the pair's extent
        set c [expr {($ox0 + $ox1) / 2.0}]; set w [expr {max($ox1 - $ox0, $minw)}]
        return [Rect [expr {max($c - $w / 2.0, min($ax0, $bx0))}] [expr {min($ay1, $by1)}] \
                     [expr {min($c + $w / 2.0, max($ax1, $bx1))}] [expr {max($ay0, $by0)}]]
    }
    if {$oy1 > $oy0} {
        set c [expr {($oy0 + $oy1) / 2.0}]; set w [expr {max($oy1 - $oy0, $minw)}]
        return [Rect [expr {min($ax1, $bx1)}] [expr {max($c - $w / 2.0, min($ay0, $by0))}] \
                     [expr {max($ax0, $bx0)}] [expr {min($c + $w / 2.0, max($ay1, $by1))}]]
    }
    return [Rect [expr {min($ax1, $bx1) - $minw}] [expr {min($ay1, $by1) - $minw}] \
                 [expr {max($ax0, $bx0) + $minw}] [expr {max($ay0, $by0) + $minw}]]
}

# Is rectangle r covered by the union of the rectangles rs?
proc ::ixthal::shapes::Covered {r rs} {
    lassign $r x0 y0 x1 y1
    set a [expr {($x1 - $x0) * ($y1 - $y0)}]
    if {$a <= 0} { return 1 }
    set clip {}
    foreach q $rs {
        lassign $q qx0 qy0 qx1 qy1
        set cx0 [expr {max($x0, $qx0)}]; set cx1 [expr {min($x1, $qx1)}]
        set cy0 [expr {max($y0, $qy0)}]; set cy1 [expr {min($y1, $qy1)}]
        if {$cx1 > $cx0 && $cy1 > $cy0} { lappend clip [list $cx0 $cy0 $cx1 $cy1] }
    }
    if {![llength $clip]} { return 0 }
    return [expr {[::ixthal::geom::union_area $clip] >= $a - [::ixthal::geom::tiny]}]
}

# Spacing between different nets and minimum area of each net's connected shapes, per layer.
# Returns a list of problems (empty when clean): {spacing l net1 net2 rect1 rect2} and
# {area l net area rects}.
proc ::ixthal::shapes::check {wires} {
    set probs {}
    set sp(1) [::ixthal::rules::get M1_b]; set sp(2) [::ixthal::rules::get Mn_b]
    set ar(1) [::ixthal::rules::get M1_d]; set ar(2) [::ixthal::rules::get Mn_d]
    set n [llength $wires]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $wires $i] la na ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $wires $j] lb nb bx0 by0 bx1 by1
            if {$la != $lb || $na eq $nb} continue
            set d [dist [list $ax0 $ay0 $ax1 $ay1] [list $bx0 $by0 $bx1 $by1]]
            if {$d < $sp($la) - [::ixthal::geom::tiny]} {
                lappend probs [list spacing $la $na $nb [list $ax0 $ay0 $ax1 $ay1] [list $bx0 $by0 $bx1 $by1]]
            }
        }
    }
    foreach comp [components $wires] {
        lassign $comp l net rs
        set a [::ixthal::geom::union_area $rs]
        if {$a < $ar($l) - [::ixthal::geom::tiny]} { lappend probs [list area $l $net $a $rs] }
    }
    return $probs
}

# Connected groups of one net and layer: list of {layer net rects}.
proc ::ixthal::shapes::components {wires} {
    set by [dict create]
    foreach w $wires {
        lassign $w l net
        dict lappend by "$l $net" [lrange $w 2 end]
    }
    set out {}
    dict for {k rs} $by {
        lassign $k l net
        foreach grp [::ixthal::geom::groups $rs] {
            lappend out [list $l $net [lmap i $grp {lindex $rs $i}]]
        }
    }
    return $out
}

# Pin label rectangles {name x1 y1 x2 y2 class use layer}: each signal pin a Metal2 pad (the size of
# a Via landing pad) on its track crossing; VDD and VSS on the rails.
proc ::ixthal::shapes::pins {g pins K} {
    set out {}
    set site [T site]; set H [T height]
    set W [expr {$K * $site}]
    set rw [expr {[T rail_w] / 2.0}]
    set sig {}
    foreach net [dict get $g inputs] { lappend sig $net input }
    if {[dict get $g output] ne ""} { lappend sig [dict get $g output] output }
    foreach {net class} $sig {
        lassign [dict get $pins $net] x y
        set r [::ixthal::geom::centred $x $y [T pin_w] [T pin_h]]
        lappend out [concat [list $net] $r [list $class signal metal2]]
    }
    lassign [dict get $g supplies] vdd vss
    lappend out [concat [list $vdd] [::ixthal::geom::segment 0 $H $W $H $rw] [list inout power metal1]]
    lappend out [concat [list $vss] [::ixthal::geom::segment 0 0 $W 0 $rw] [list inout ground metal1]]
    return $out
}
