# From a plan to the shapes the synthesiser paints: rails, tie rings, NWell, the Activ and Metal1
# that join devices to their columns, the routed wires and vias, and the pin labels.
# Shapes are {magic_type x1 y1 x2 y2}. Pure Tcl.
namespace eval ::ixthal::shapes {}

proc ::ixthal::shapes::T {key} { return [::ixthal::plan::T $key] }

proc ::ixthal::shapes::R {type rect} {
    upvar 1 out out
    lappend out [concat [list $type] $rect]
}

# Rails, rings and NWell for a cell K sites wide. The rings are ptap1 (psd + psc, substrate tie,
# VSS) around the NMOS half and ntap1 (nsd + nsc, NWell tie, VDD) around the PMOS half; side
# segments straddle the cell edges. A cell too narrow to leave Act.b inside a ring gets a solid
# tie block instead of a ring (notes in docs/template.md).
proc ::ixthal::shapes::frame {K} {
    set out {}
    set site [T site]; set track [T track]; set H [T height]
    set W [expr {$K * $site}]
    set hw [expr {[T tie_w] / 2.0}]
    set rw [expr {[T rail_w] / 2.0}]
    set mw [expr {[T ring_m1_w] / 2.0}]
    set c [::ixthal::rules::get Cnt_a]
    set yn [expr {[T row_nring_top] * $track}]
    set yp [expr {[T row_pring_bot] * $track}]
    set solid [expr {$W - 2 * $hw < [::ixthal::rules::get Act_b]}]
    # NWell over the PMOS half
    R nwell [list [::ixthal::geom::snap [expr {-[T nwell_side]}]] [::ixthal::geom::snap [T nwell_lo]] \
                 [::ixthal::geom::snap [expr {$W + [T nwell_side]}]] [::ixthal::geom::snap [T nwell_hi]]]
    foreach {diff cont y0 y1} [list psd psc 0 $yn nsd nsc $yp $H] {
        # diffusion: bottom and top segments, two side segments (or one solid block)
        if {$solid} {
            R $diff [::ixthal::geom::segment 0 $y0 $W $y1 $hw]
        } else {
            R $diff [::ixthal::geom::segment 0 $y0 $W $y0 $hw]
            R $diff [::ixthal::geom::segment 0 $y1 $W $y1 $hw]
            R $diff [::ixthal::geom::segment 0 $y0 0 $y1 $hw]
            R $diff [::ixthal::geom::segment $W $y0 $W $y1 $hw]
        }
        # Metal1 over the ring; the rails are wider
        foreach y [list $y0 $y1] {
            set h [expr {($y == 0 || abs($y - $H) < [::ixthal::geom::eps]) ? $rw : $mw}]
            R metal1 [::ixthal::geom::segment 0 $y $W $y $h]
            # end caps of the horizontal strips reach the diffusion's end (M1.c1 at the corner contacts)
            R metal1 [::ixthal::geom::segment [expr {-$hw + $mw}] $y [expr {$W + $hw - $mw}] $y $mw]
        }
        R metal1 [::ixthal::geom::segment 0 $y0 0 $y1 $mw]
        R metal1 [::ixthal::geom::segment $W $y0 $W $y1 $mw]
        # contacts: on the site grid along the horizontal segments, on the track grid along the sides
        for {set k 0} {$k <= $K} {incr k} {
            foreach y [list $y0 $y1] {
                R $cont [::ixthal::geom::centred [expr {$k * $site}] $y $c $c]
            }
        }
        for {set j [expr {int(round($y0 / $track)) + 1}]} {$j < int(round($y1 / $track))} {incr j} {
            foreach x [list 0 $W] {
                R $cont [::ixthal::geom::centred $x [expr {$j * $track}] $c $c]
            }
        }
    }
    return $out
}

# Device joins for one row: Activ between neighbours that share a source/drain, Metal1 from each
# source/drain's contacts to its column (and Via1 pads on the via rows), supply columns to their
# rail, and the gate pads.
proc ::ixthal::shapes::row {cols kind devgeom vdd vss} {
    set out {}
    set site [T site]; set track [T track]; set H [T height]
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set grow [T [expr {$kind eq "n" ? "row_ngate" : "row_pgate"}]]
    set ygate [expr {$grow * $track}]
    set sdrows [T [expr {$kind eq "n" ? "rows_nsd" : "rows_psd"}]]
    set c [::ixthal::rules::get Cnt_a]
    set endcap [::ixthal::rules::get M1_c1]
    set rw [expr {[T rail_w] / 2.0}]
    set n [llength $cols]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $cols $i] k what net dev
        set x [expr {$k * $site}]
        if {$what eq "gate"} {
            # gate pad: Via1 landing pad, widened to M1.d (min Metal1 area)
            set pw [expr {max([T m1_pad_x], [::ixthal::rules::get M1_d] / [T m1_pad_y])}]
            R metal1 [::ixthal::geom::centred $x $ygate $pw [T m1_pad_y]]
            continue
        }
        # neighbours in the same chain are the gate columns at k-1 / k+1
        set left {}; set right {}
        if {$i > 0} {
            lassign [lindex $cols $i-1] pk pwhat pnet pdev
            if {$pwhat eq "gate" && $pk == $k - 1} { set left $pdev }
        }
        if {$i < $n - 1} {
            lassign [lindex $cols $i+1] pk pwhat pnet pdev
            if {$pwhat eq "gate" && $pk == $k + 1} { set right $pdev }
        }
        set xs {}; set ys {}
        set ay0 {}; set ay1 {}
        foreach {dev side} [list $left 1 $right -1] {
            if {$dev eq {}} continue
            set dg [dict get $devgeom $dev]
            set xg [expr {($k - $side) * $site}]
            # contact of that device on this column's side
            set cx [expr {$xg + $side * ([dict get $dg sdc_x1] - $c / 2.0)}]
            lappend xs [expr {$cx - $c / 2.0 - $endcap}] [expr {$cx + $c / 2.0 + $endcap}]
            lappend ys [expr {$ygate + [dict get $dg sdc_y0]}] [expr {$ygate + [dict get $dg sdc_y1]}]
            set a0 [expr {$ygate + [dict get $dg act_y0]}]; set a1 [expr {$ygate + [dict get $dg act_y1]}]
            set ay0 [expr {$ay0 eq {} ? $a0 : max($ay0, $a0)}]
            set ay1 [expr {$ay1 eq {} ? $a1 : min($ay1, $a1)}]
        }
        if {$left ne {} && $right ne {}} {
            # shared diffusion: Activ between the two devices
            set xl [expr {($k - 1) * $site + [dict get [dict get $devgeom $left] act_x1]}]
            set xr [expr {($k + 1) * $site + [dict get [dict get $devgeom $right] act_x0]}]
            R $diff [list [::ixthal::geom::snap $xl] [::ixthal::geom::snap $ay0] \
                         [::ixthal::geom::snap $xr] [::ixthal::geom::snap $ay1]]
        }
        # Metal1 over the contacts and out to the column with the via pads
        set y0 [tcl::mathfunc::min {*}$ys]; set y1 [tcl::mathfunc::max {*}$ys]
        set x0 [tcl::mathfunc::min {*}$xs [expr {$x - [T m1_pad_x] / 2.0}]]
        set x1 [tcl::mathfunc::max {*}$xs [expr {$x + [T m1_pad_x] / 2.0}]]
        set c0 [tcl::mathfunc::min {*}$ys]
        set c1 [tcl::mathfunc::max {*}$ys]
        R metal1 [list [::ixthal::geom::snap [tcl::mathfunc::min {*}$xs]] [::ixthal::geom::snap $c0] \
                      [::ixthal::geom::snap [tcl::mathfunc::max {*}$xs]] [::ixthal::geom::snap $c1]]
        # a strip from the contacts to the column, over the via rows
        set vy0 $c0; set vy1 $c1
        foreach j $sdrows {
            set vy0 [expr {min($vy0, $j * $track - [T m1_pad_y] / 2.0)}]
            set vy1 [expr {max($vy1, $j * $track + [T m1_pad_y] / 2.0)}]
        }
        # supply columns run to the centre line of their rail
        if {$net eq $vss && $kind eq "n"} { set vy0 0 }
        if {$net eq $vdd && $kind eq "p"} { set vy1 $H }
        R metal1 [list [::ixthal::geom::snap $x0] [::ixthal::geom::snap $vy0] \
                      [::ixthal::geom::snap $x1] [::ixthal::geom::snap $vy1]]
    }
    return $out
}

# Routed wires and vias. Steps are {l1 k1 j1 l2 k2 j2}.
proc ::ixthal::shapes::routes {routes} {
    set out {}
    set site [T site]; set track [T track]
    set m1h [expr {[T m1_w] / 2.0}]
    set m2h [expr {[T m2_w] / 2.0}]
    set v [T v1_area]
    dict for {net steps} $routes {
        set m2 {}
        foreach s $steps {
            lassign $s l1 k1 j1 l2 k2 j2
            set x1 [expr {$k1 * $site}]; set y1 [expr {$j1 * $track}]
            set x2 [expr {$k2 * $site}]; set y2 [expr {$j2 * $track}]
            if {$l1 != $l2} {
                R metal1 [::ixthal::geom::centred $x1 $y1 [T m1_pad_x] [T m1_pad_y]]
                set r [::ixthal::geom::centred $x1 $y1 [T m2_pad_x] [T m2_pad_y]]
                R metal2 $r; lappend m2 $r
                R via1 [::ixthal::geom::centred $x1 $y1 $v $v]
            } elseif {$l1 == 1} {
                R metal1 [::ixthal::geom::segment $x1 $y1 $x2 $y2 $m1h]
            } else {
                set r [::ixthal::geom::segment $x1 $y1 $x2 $y2 $m2h]
                R metal2 $r; lappend m2 $r
            }
        }
        # Metal2 shapes below M2.d (min area) grow along their endcap direction
        foreach grp [::ixthal::geom::groups $m2] {
            set rs [lmap i $grp {lindex $m2 $i}]
            set a [::ixthal::geom::union_area $rs]
            set need [::ixthal::rules::get Mn_d]
            if {$a < $need} {
                error "shapes: a Metal2 shape of net $net has area $a < Mn_d $need"
            }
        }
    }
    return $out
}

# Pin label rectangles {name x1 y1 x2 y2 class use layer}: signal pins on their track crossing (on
# Metal1, or on the net's Metal2 Via1 pad where the Metal2 above the spot is the net's own); VDD and
# VSS on the rails.
proc ::ixthal::shapes::pins {g pins K} {
    set out {}
    set site [T site]; set track [T track]; set H [T height]
    set W [expr {$K * $site}]
    set rw [expr {[T rail_w] / 2.0}]
    set sig {}
    foreach net [dict get $g inputs] { lappend sig $net input }
    if {[dict get $g output] ne ""} { lappend sig [dict get $g output] output }
    foreach {net class} $sig {
        lassign [dict get $pins $net] k j layer
        if {$layer eq "metal1"} {
            set r [::ixthal::geom::centred [expr {$k * $site}] [expr {$j * $track}] [T pin_w] [T pin_h]]
        } else {
            set r [::ixthal::geom::centred [expr {$k * $site}] [expr {$j * $track}] [T m2_pad_x] [T m2_pad_y]]
        }
        lappend out [concat [list $net] $r [list $class signal $layer]]
    }
    lassign [dict get $g supplies] vdd vss
    lappend out [concat [list $vdd] [::ixthal::geom::segment 0 $H $W $H $rw] [list inout power metal1]]
    lappend out [concat [list $vss] [::ixthal::geom::segment 0 0 $W 0 $rw] [list inout ground metal1]]
    return $out
}
