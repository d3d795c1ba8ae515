# Cell planning: placement candidates, the routing grid, routing, and the shapes to paint. Pure
# Tcl: the device geometry measured in Magic comes in as a dict, so the plan runs in tclsh too.
#
# A plan is tried on the best placements at the narrowest width; when none routes, each placement
# is widened by one empty device slot where its routing was contested, and tried again. Both are
# counts of the template (place_tries, widen_steps); when they run out the planner stops with an
# error naming the cell and what the attempts ran into.
namespace eval ::ixthal::plan {
    variable tmpl {}
}

proc ::ixthal::plan::T {key} {
    upvar #0 ::ixthal::plan::tmpl t
    if {![dict exists $t $key]} { error "plan: template value '$key' is missing" }
    return [dict get $t $key]
}

# Routing rows (track numbers) of a device row's source/drain terminals: the rows inside its band
# whose Via1 pad keeps M1.b from the gate contacts' Metal1 (the strap of a source/drain stands half
# a device pitch from a gate's, so their Metal1 faces across that gap).
proc ::ixthal::plan::sd_rows {row} {
    set lo [T [expr {$row eq "n" ? "nact_lo" : "pact_lo"}]]
    set hi [T [expr {$row eq "n" ? "nact_hi" : "pact_hi"}]]
    set half [expr {[::ixthal::rules::get Cnt_a] / 2.0}]
    set sp [::ixthal::rules::get M1_b]
    set pad [expr {[T m1_pad_y] / 2.0}]
    set out {}
    for {set j 1} {$j < [T tracks]} {incr j} {
        set y [expr {$j * [T track]}]
        if {$y < $lo - [::ixthal::geom::tiny] || $y > $hi + [::ixthal::geom::tiny]} continue
        if {$row eq "n" && $y + $pad > [T ngate_y] - $half - $sp + [::ixthal::geom::tiny]} continue
        if {$row eq "p" && $y - $pad < [T pgate_y] + $half + $sp - [::ixthal::geom::tiny]} continue
        lappend out $j
    }
    return $out
}

# Routing row of a device row's gate terminals: the first row at or beyond the gate contact,
# towards the middle of the cell.
proc ::ixthal::plan::gate_row {row} {
    set half [expr {[::ixthal::rules::get Cnt_a] / 2.0}]
    if {$row eq "n"} {
        return [expr {int(ceil(([T ngate_y] - $half) / [T track] - [::ixthal::geom::tiny]))}]
    }
    return [T pgate_row]
}

# The device variants (generator parameter sets) a gate netlist may need: every run length of each
# device's fingers. Returns a list of {type w l nf}.
proc ::ixthal::plan::variants {g} {
    set fing [::ixthal::place::fingers $g]
    set out {}
    foreach f [concat [dict get $fing n] [dict get $fing p]] {
        for {set r 1} {$r <= [dict get $f nf]} {incr r} {
            lappend out [list [dict get $f type] [dict get $f w] [dict get $f l] $r]
        }
    }
    return [lsort -unique $out]
}

# verify: a command prefix called as {*}$verify g plan on a plan that routed and passed the
# planner's own checks; it returns a list of problems (Magic's DRC in the synthesiser), and a plan
# with any is counted as a failed attempt. Empty: no such check (tclsh tests).
proc ::ixthal::plan::cell {g tmpl_ devgeom {verify {}}} {
    variable tmpl $tmpl_
    set fing [::ixthal::place::fingers $g]
    lassign [dict get $g supplies] vdd vss
    set lb [::ixthal::place::lower_bound $fing]
    set cands [::ixthal::place::candidates $fing [list $vdd $vss] [dict get $g inputs] [T place_tries]]
    set attempts 0
    set first {}
    for {set step 0} {$step <= [T widen_steps]} {incr step} {
        set next {}
        foreach pl $cands {
            incr attempts
            set r [Attempt $g $fing $pl $devgeom]
            if {[dict get $r ok] && [llength $verify]} {
                set probs [{*}$verify $g $r]
                if {[llength $probs]} {
                    set r [dict create ok 0 why "Magic DRC of the routed plan: [join $probs {; }]" \
                        widen_at [expr {[dict get $pl width_cols] / 2}]]
                }
            }
            if {[dict get $r ok]} {
                dict set r lower_bound $lb
                dict set r attempts $attempts
                dict set r widened $step
                return $r
            }
            if {$first eq {}} { set first [dict get $r why] }
            set miss [expr {[dict exists $r contested] ? [llength [dict get $r contested]] : 0}]
            # widen right to left, so that each column asked for is still where it was
            set wp $pl
            foreach at [lsort -integer -decreasing [dict get $r widen_at]] {
                set wp [::ixthal::place::widen $wp $at [list $vdd $vss]]
            }
            lappend next [list $miss $wp]
        }
        # the placements that came nearest (fewest contested nodes) are widened and tried again
        set cands [lmap x [lrange [lsort -integer -index 0 $next] 0 [T place_keep_widen]-1] {lindex $x 1}]
    }
    error "plan: no placement of [dict get $g cell] routed in $attempts attempts ([T place_tries] placements, widened up to [T widen_steps] times); first: $first"
}

proc ::ixthal::plan::NetOrder {a b} {
    lassign [lindex $a 0] ta sa na
    lassign [lindex $b 0] tb sb nb
    if {$ta != $tb} { return [expr {$ta > $tb ? -1 : 1}] }
    if {$sa != $sb} { return [expr {$sa > $sb ? -1 : 1}] }
    return [string compare $na $nb]
}

# Column x of column index c.
proc ::ixthal::plan::X {c h} { return [::ixthal::geom::snap [expr {[::ixthal::place::x0] + $c * $h}]] }

# Instances (generator cells) of a row: runs of consecutive fingers of one device.
proc ::ixthal::plan::Instances {row items fmap h devgeom} {
    set out {}
    foreach it $items {
        lassign $it c ch
        set n [expr {([llength $ch] - 1) / 2}]
        set i 0
        while {$i < $n} {
            set f [dict get $fmap [lindex $ch [expr {2 * $i + 1}]]]
            set run 1
            while {$i + $run < $n} {
                set f2 [dict get $fmap [lindex $ch [expr {2 * ($i + $run) + 1}]]]
                if {[dict get $f2 dev] ne [dict get $f dev]} break
                incr run
            }
            set key [list [dict get $f type] [dict get $f w] [dict get $f l] $run]
            if {![dict exists $devgeom $key]} { error "plan: no measured geometry for device variant $key" }
            set geom [dict get $devgeom $key]
            set sdx [dict get $geom sdx]
            for {set k 1} {$k < [llength $sdx]} {incr k} {
                if {abs([lindex $sdx $k] - [lindex $sdx 0] - 2 * $h * $k) > [::ixthal::geom::eps]} {
                    error "plan: device variant $key has its contacts at [join $sdx {, }], not at the pitch [expr {2 * $h}]"
                }
            }
            set cs [expr {$c + 2 * $i}]
            set ox [expr {[X $cs $h] - [lindex $sdx 0]}]
            lassign [dict get $geom act] ax0 ay0 ax1 ay1
            set oy [expr {$row eq "n" ? [T nact_hi] - $ay1 : [T pact_lo] - $ay0}]
            set sdnets {}
            set gnets {}
            for {set k 0} {$k <= $run} {incr k} { lappend sdnets [lindex $ch [expr {2 * ($i + $k)}]] }
            for {set k 0} {$k < $run} {incr k} { lappend gnets [dict get [dict get $fmap [lindex $ch [expr {2 * ($i + $k) + 1}]]] g] }
            lappend out [list $row $sdnets $gnets [::ixthal::geom::snap $ox] [::ixthal::geom::snap $oy] $geom $key [dict get $f dev]]
            incr i $run
        }
    }
    return $out
}

# Is a supply component (shapes rs) in its own rail's row: VDD's in the upper half, VSS's in the lower?
proc ::ixthal::plan::OwnRow {net rs vdd H} {
    foreach r $rs {
        lassign $r x0 y0 x1 y1
        if {$net eq $vdd ? $y0 < $H / 2.0 : $y1 > $H / 2.0} { return 0 }
    }
    return 1
}

proc ::ixthal::plan::Attempt {g fing pl devgeom} {
    set site [T site]; set track [T track]; set H [T height]
    lassign [dict get $g supplies] vdd vss
    set h [::ixthal::place::half_pitch [dict get $fing l]]
    set x0 [::ixthal::place::x0]
    set fmap [dict create]
    foreach f [concat [dict get $fing n] [dict get $fing p]] { dict set fmap [dict get $f id] $f }
    set C [dict get $pl width_cols]
    set K [expr {int(ceil((2 * $x0 + $C * $h) / $site - [::ixthal::geom::tiny]))}]
    set W [::ixthal::geom::snap [expr {$K * $site}]]
    set insts [concat [Instances n [dict get $pl n] $fmap $h $devgeom] [Instances p [dict get $pl p] $fmap $h $devgeom]]
    # fixed Metal1: devices and their straps, then the rings (their inner contacts clear of the gate straps)
    set devw [::ixthal::shapes::devices $insts $vdd $vss]
    set sep [expr {[::ixthal::rules::get M1_b] + ([::ixthal::rules::get Cnt_a] + 2 * [::ixthal::rules::get M1_c1]) / 2.0}]
    set avoid(n) {}; set avoid(p) {}
    foreach in $insts {
        lassign $in row sdnets gnets ox oy geom
        foreach r [dict get $geom gate_m1] {
            set xc [expr {$ox + ([lindex $r 0] + [lindex $r 2]) / 2.0}]
            set hw [expr {max([T gate_strap_w], [lindex $r 2] - [lindex $r 0]) / 2.0}]
            lappend avoid($row) [list [expr {$xc - $hw - $sep}] [expr {$xc + $hw + $sep}]]
        }
    }
    if {[catch {
        set ncnt [::ixthal::shapes::ring_contacts $W $avoid(n)]
        set pcnt [::ixthal::shapes::ring_contacts $W $avoid(p)]
    } err]} {
        return [dict create ok 0 why $err widen_at [expr {$C / 2}]]
    }
    lassign [::ixthal::shapes::frame $K $vdd $vss $ncnt $pcnt] frame framew
    set fixed [concat $framew $devw]
    # the routing grid
    set cols {}
    for {set c [expr {-int(ceil($x0 / $h))}]} {$c <= $C + int(ceil($x0 / $h)) + 2} {incr c} {
        set x [X $c $h]
        if {$x > 0 && $x < $W} { lappend cols $x }
    }
    for {set k 1} {$k < $K} {incr k} { lappend cols [::ixthal::geom::snap [expr {$k * $site}]] }
    set xs {}
    foreach x [lsort -real -unique $cols] {
        if {[llength $xs] && $x - [lindex $xs end] < [::ixthal::geom::eps]} continue
        lappend xs $x
    }
    set ys {}
    for {set j 1} {$j < [T tracks]} {incr j} { lappend ys [::ixthal::geom::snap [expr {$j * $track}]] }
    set prm [dict create W $W H $H \
        m1_w [T m1_w] m2_w [T m2_w] m1_pad_x [T m1_pad_x] m1_pad_y [T m1_pad_y] \
        m2_pad_x [T m2_pad_x] m2_pad_y [T m2_pad_y] m1_sep [T m1_sep] m2_sep [T m2_sep] v1_sep [expr {[T v1] + [::ixthal::rules::get V1_b]}] \
        sp1 [::ixthal::rules::get M1_b] sp2 [::ixthal::rules::get Mn_b] \
        m1_edge [expr {[::ixthal::rules::get M1_b] / 2.0}] m2_edge [T m2_edge] \
        cost_m1_h [T route_cost_m1_h] cost_m1_v [T route_cost_m1_v] \
        cost_m2_h [T route_cost_m2_h] cost_m2_v [T route_cost_m2_v] cost_via [T route_cost_via]]
    ::ixthal::route::build $xs $ys $fixed $prm
    # terminals: the grid nodes inside each signal shape of the devices; shapes sharing a node join.
    # A supply terminal in its own row (VSS in the NMOS row, VDD in the PMOS row) is strapped to its
    # rail and needs no route; one in the other row (the Ms PMOS of a Schmitt stage, source on VSS) is
    # routed like a signal, to one terminal made of every own-row shape of that supply (all joined
    # by the rail).
    set terms [dict create]
    set railterm [dict create]
    foreach comp [::ixthal::shapes::components $devw] {
        lassign $comp l net rs
        if {$net in [list $vdd $vss] && [OwnRow $net $rs $vdd $H]} {
            foreach id [::ixthal::route::terminal_nodes $net] {
                lassign [::ixthal::route::where $id] nl nx ny
                if {$nl != $l} continue
                foreach w $rs {
                    if {[::ixthal::geom::inside $nx $ny $w]} { dict lappend railterm $net $id; break }
                }
            }
            continue
        }
        set ns {}
        foreach id [::ixthal::route::terminal_nodes $net] {
            lassign [::ixthal::route::where $id] nl nx ny
            if {$nl != $l} continue
            foreach w $rs {
                if {[::ixthal::geom::inside $nx $ny $w]} { lappend ns $id; break }
            }
        }
        if {![llength $ns]} {
            return [dict create ok 0 why "a shape of net $net reaches no grid node" widen_at [expr {$C / 2}]]
        }
        set merged $ns
        set keep {}
        foreach t [expr {[dict exists $terms $net] ? [dict get $terms $net] : {}}] {
            set common 0
            foreach n $t { if {$n in $merged} { set common 1; break } }
            if {$common} { set merged [lsort -unique [concat $merged $t]] } else { lappend keep $t }
        }
        lappend keep $merged
        dict set terms $net $keep
    }
    foreach net [list $vdd $vss] {
        if {![dict exists $terms $net]} continue
        if {![dict exists $railterm $net]} {
            return [dict create ok 0 why "supply $net has a terminal in the other row but no shape on its own rail's row" widen_at [expr {$C / 2}]]
        }
        dict lappend terms $net [lsort -unique [dict get $railterm $net]]
    }
    # a terminal whose Metal1 is below the minimum area takes no via and no pin: its net leaves it
    # on Metal1, which adds the area
    foreach comp [::ixthal::shapes::components $devw] {
        lassign $comp l net rs
        if {$net in [list $vdd $vss] && [OwnRow $net $rs $vdd $H]} continue
        if {[::ixthal::geom::union_area $rs] >= [::ixthal::rules::get M1_d]} continue
        foreach t [dict get $terms $net] {
            foreach id $t {
                lassign [::ixthal::route::where $id] nl nx ny
                foreach q $rs {
                    if {[::ixthal::geom::inside $nx $ny $q]} {
                        ::ixthal::route::nopad $id
                        break
                    }
                }
            }
        }
    }
    # pins: Metal2 nodes on a pin track (x = k * site) where the net may have a pad
    set ports [concat [dict get $g inputs] [list [dict get $g output]]]
    set nets {}
    foreach net [lsort [dict keys $terms]] {
        set ts [dict get $terms $net]
        set pins {}
        if {$net in $ports} {
            foreach id [::ixthal::route::pin_candidates $net $site] { lappend pins $id }
            if {![llength $pins]} {
                return [dict create ok 0 why "no pin spot for $net" widen_at [expr {$C / 2}]]
            }
        }
        if {[llength $ts] < 2 && ![llength $pins]} continue
        set xsn {}
        foreach t $ts { foreach id $t { lappend xsn [lindex [::ixthal::route::where $id] 1] } }
        set span [expr {[tcl::mathfunc::max {*}$xsn] - [tcl::mathfunc::min {*}$xsn]}]
        # terminals left to right, so the tree grows from the leftmost
        set ts [lsort -real -command {apply {{a b} {
            set xa [lindex [::ixthal::route::where [lindex $a 0]] 1]
            set xb [lindex [::ixthal::route::where [lindex $b 0]] 1]
            expr {$xa < $xb ? -1 : ($xa > $xb ? 1 : 0)}
        }}} $ts]
        lappend nets [list [list [llength $ts] $span $net] [list $net $ts $pins]]
    }
    foreach net $ports {
        if {![dict exists $terms $net]} { return [dict create ok 0 why "port $net has no terminal" widen_at 0] }
    }
    # most terminals first, then the widest, then by name
    set order [lmap n [lsort -command ::ixthal::plan::NetOrder $nets] {lindex $n 1}]
    set r [::ixthal::route::run $order [T route_passes] [T route_pres_first] [T route_pres_growth] [T route_stall]]
    if {![dict get $r ok]} {
        # where to widen: one slot per place_contested_per_slot contested nodes (at most
        # place_widen_max), each at the middle of its share of the contested columns, left to right
        set xsc [lsort -real [lmap id [dict get $r contested] {lindex [::ixthal::route::where $id] 1}]]
        set at [expr {$C / 2}]
        if {[llength $xsc]} {
            set n [expr {min([T place_widen_max], max(1, int(ceil([llength $xsc] / double([T place_contested_per_slot])))))}]
            set at {}
            for {set i 0} {$i < $n} {incr i} {
                set xm [lindex $xsc [expr {int(([llength $xsc] * (2 * $i + 1)) / (2 * $n))}]]
                lappend at [expr {int(round(($xm - $x0) / $h))}]
            }
        }
        return [dict create ok 0 why [dict get $r why] widen_at $at contested [dict get $r contested]]
    }
    set routes [dict get $r routes]
    set reserved {}
    # shapes; minimum area by extending a small group along the grid; same-net gaps bridged
    set fixes 0
    while 1 {
        lassign [::ixthal::shapes::routes $routes ::ixthal::route::where] routed vias
        set wires [concat $fixed $routed]
        set br [::ixthal::shapes::bridges $wires]
        set wires [concat $wires $br]
        set probs [::ixthal::shapes::check $wires]
        set area [lsearch -all -inline -index 0 $probs area]
        set spacing [lsearch -all -inline -index 0 $probs spacing]
        if {[llength $spacing]} {
            return [dict create ok 0 why "own check: spacing [lindex $spacing 0]" widen_at [expr {$C / 2}]]
        }
        if {![llength $area]} break
        if {[incr fixes] > [llength [dict keys $routes]] * [T tracks]} {
            return [dict create ok 0 why "own check: area [lindex $area 0]" widen_at [expr {$C / 2}]]
        }
        set grown 0
        foreach p $area {
            lassign $p kind l net a rs
            if {![dict exists $routes $net]} {
                return [dict create ok 0 why "own check: net $net Metal$l area $a below the minimum and not routed" widen_at [expr {$C / 2}]]
            }
            set ext [Extend $l $net $a $rs $wires $W $reserved]
            if {$ext ne {}} {
                lappend fixed $ext
                lappend devw $ext
                set grown 1
                break
            }
            set routes [Grow $routes $net $l $rs]
            if {$routes eq {}} {
                return [dict create ok 0 why "own check: net $net Metal$l area $a below the minimum, no room to grow" widen_at [expr {$C / 2}]]
            }
            set grown 1
            break
        }
    }
    set pins [dict create]
    foreach net $ports {
        set pid [dict get $routes $net pin]
        lassign [::ixthal::route::where $pid] l x y
        dict set pins $net [list $x $y]
    }
    set shapes $frame
    foreach w [concat $devw $routed $br] {
        lassign $w l net x0_ y0_ x1_ y1_
        lappend shapes [list [expr {$l == 1 ? "metal1" : "metal2"}] $x0_ $y0_ $x1_ $y1_]
    }
    lappend shapes {*}$vias
    return [dict create ok 1 K $K W $W insts $insts shapes $shapes wires $wires pins $pins \
        nchains [lmap it [dict get $pl n] {lindex $it 1}] pchains [lmap it [dict get $pl p] {lindex $it 1}] \
        routes $routes]
}

# Extend a net's group on layer l (rectangles rs, area a) to the layer's minimum area: one of its
# rectangles made longer in one direction, as far as needed, where that keeps the layer's spacing
# to every other net's shape and stays inside the
# cell's side edges. Returns the added wiring shape or {}.
proc ::ixthal::plan::Extend {l net a rs wires W reserved} {
    set min [::ixthal::rules::get [expr {$l == 1 ? "M1_d" : "Mn_d"}]]
    set sp [::ixthal::rules::get [expr {$l == 1 ? "M1_b" : "Mn_b"}]]
    set edge [expr {$sp / 2.0}]
    set grid [::ixthal::rules::get grid]
    set others {}
    foreach w [concat $wires $reserved] {
        if {[lindex $w 0] == $l && [lindex $w 1] ne $net} { lappend others [lrange $w 2 end] }
    }
    # each rectangle of the group, made longer in one direction: first by what the group lacks over
    # that rectangle's width, then one grid step more at a time (part of an extension may lie on the
    # group already), up to a track; the first that reaches the minimum area and keeps the spacing
    set steps [expr {int(round([T track] / $grid))}]
    foreach r $rs {
        lassign $r x0 y0 x1 y1
        set wx [expr {$x1 - $x0}]; set wy [expr {$y1 - $y0}]
        foreach dir {up down right left} {
            set side [expr {$dir in {up down} ? $wx : $wy}]
            set first [expr {int(ceil(($min - $a) / $side / $grid))}]
            for {set k $first} {$k <= $first + $steps} {incr k} {
                set d [expr {$k * $grid}]
                switch -- $dir {
                    up    { set c [list $x0 $y1 $x1 [expr {$y1 + $d}]] }
                    down  { set c [list $x0 [expr {$y0 - $d}] $x1 $y0] }
                    right { set c [list $x1 $y0 [expr {$x1 + $d}] $y1] }
                    left  { set c [list [expr {$x0 - $d}] $y0 $x0 $y1] }
                }
                set c [lmap v $c {::ixthal::geom::snap $v}]
                lassign $c cx0 cy0 cx1 cy1
                if {$cx0 < $edge || $cx1 > $W - $edge} break
                set ok 1
                foreach o $others {
                    if {[::ixthal::route::Dist $c $o] < $sp - [::ixthal::geom::tiny]} { set ok 0; break }
                }
                if {!$ok} break
                if {[::ixthal::geom::union_area [concat $rs [list $c]]] >= $min - [::ixthal::geom::tiny]} {
                    return [list $l $net {*}$c]
                }
            }
        }
    }
    return {}
}

# Grow a net's group on layer l (rectangles rs) by one grid step from one of its nodes to a free
# neighbour (along the row first, then the column). Returns the new routes, or {} if no node of
# the group has a free neighbour.
proc ::ixthal::plan::Grow {routes net l rs} {
    set r [dict get $routes $net]
    foreach id [dict get $r nodes] {
        lassign [::ixthal::route::where $id] nl x y
        if {$nl != $l} continue
        set inside 0
        foreach q $rs {
            lassign $q qx0 qy0 qx1 qy1
            if {$x >= $qx0 && $x <= $qx1 && $y >= $qy0 && $y <= $qy1} { set inside 1; break }
        }
        if {!$inside} continue
        foreach nb [list [::ixthal::route::row_neighbour $id 1] [::ixthal::route::row_neighbour $id -1] \
                         [::ixthal::route::col_neighbour $id 1] [::ixthal::route::col_neighbour $id -1]] {
            if {$nb eq {} || $nb in [dict get $r nodes]} continue
            if {![::ixthal::route::free_for $nb $net] || ![::ixthal::route::edge_ok $id $nb $net]} continue
            ::ixthal::route::claim $nb $net
            dict lappend r nodes $nb
            dict lappend r edges [list $id $nb]
            dict set routes $net $r
            return $routes
        }
    }
    return {}
}
