# Geometry helpers shared by the synthesiser: snapping to the rule table's grid, rectangles,
# union area. Pure Tcl (no Magic), so tests run them in tclsh.
namespace eval ::ixthal::geom {
    variable grid {}
    variable digits {}
}

proc ::ixthal::geom::init {} {
    variable grid
    variable digits
    set grid [::ixthal::rules::get grid]
    set digits [expr {max(0, int(ceil(-log10($grid))))}]
}

# Snap a length to the manufacturing grid of the rule table.
proc ::ixthal::geom::snap {v} {
    variable grid
    variable digits
    return [format "%.${digits}f" [expr {round($v / $grid) * $grid}]]
}

# Half a grid step: the tolerance for comparing lengths computed in floating point.
proc ::ixthal::geom::eps {} {
    variable grid
    return [expr {$grid / 2.0}]
}

# A tolerance far below the grid (the grid step squared, in um) for comparing computed distances
# with a rule value: a distance on the grid that breaks a rule is short by a whole grid step, and a
# diagonal distance is compared almost exactly.
proc ::ixthal::geom::tiny {} {
    variable grid
    return [expr {$grid * $grid}]
}

# Is the point (x, y) strictly inside the rectangle {x0 y0 x1 y1}?
proc ::ixthal::geom::inside {x y rect} {
    lassign $rect x0 y0 x1 y1
    return [expr {$x > $x0 && $x < $x1 && $y > $y0 && $y < $y1}]
}

# Rectangle centred on (x, y) with width w and height h, snapped.
proc ::ixthal::geom::centred {x y w h} {
    return [list [snap [expr {$x - $w / 2.0}]] [snap [expr {$y - $h / 2.0}]] \
                 [snap [expr {$x + $w / 2.0}]] [snap [expr {$y + $h / 2.0}]]]
}

# Rectangle spanning two points with a half-width hw around the segment, snapped.
proc ::ixthal::geom::segment {x1 y1 x2 y2 hw} {
    return [list [snap [expr {min($x1, $x2) - $hw}]] [snap [expr {min($y1, $y2) - $hw}]] \
                 [snap [expr {max($x1, $x2) + $hw}]] [snap [expr {max($y1, $y2) + $hw}]]]
}

# Area of the union of a list of rectangles {x1 y1 x2 y2} (coordinate compression).
proc ::ixthal::geom::union_area {rects} {
    set xs {}; set ys {}
    foreach r $rects { lassign $r a b c d; lappend xs $a $c; lappend ys $b $d }
    set xs [lsort -real -unique $xs]; set ys [lsort -real -unique $ys]
    set area 0.0
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set x0 [lindex $xs $i]; set x1 [lindex $xs $i+1]
        set xm [expr {($x0 + $x1) / 2.0}]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set y0 [lindex $ys $j]; set y1 [lindex $ys $j+1]
            set ym [expr {($y0 + $y1) / 2.0}]
            foreach r $rects {
                lassign $r a b c d
                if {$xm > $a && $xm < $c && $ym > $b && $ym < $d} {
                    set area [expr {$area + ($x1 - $x0) * ($y1 - $y0)}]
                    break
                }
            }
        }
    }
    return $area
}

# Groups of touching or overlapping rectangles (index lists), for per-shape area checks.
proc ::ixthal::geom::groups {rects} {
    set n [llength $rects]
    set parent {}
    for {set i 0} {$i < $n} {incr i} { lappend parent $i }
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rects $i] a b c d
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $rects $j] e f g h
            if {$a <= $g && $e <= $c && $b <= $h && $f <= $d} {
                set ri $i; while {[lindex $parent $ri] != $ri} { set ri [lindex $parent $ri] }
                set rj $j; while {[lindex $parent $rj] != $rj} { set rj [lindex $parent $rj] }
                if {$ri != $rj} { lset parent $rj $ri }
            }
        }
    }
    set out [dict create]
    for {set i 0} {$i < $n} {incr i} {
        set r $i; while {[lindex $parent $r] != $r} { set r [lindex $parent $r] }
        dict lappend out $r $i
    }
    return [dict values $out]
}
