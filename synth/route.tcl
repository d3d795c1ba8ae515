# Grid router for one cell: two layers (1 = Metal1, 2 = Metal2) on rows y = j * track and on
# columns at every device source/drain and gate position and every pin track. Spacing is kept by
# construction:
#   - a node whose wire or Via1 pad would come within the layer's spacing of a fixed shape (rails,
#     ring Metal1, device Metal1) of another net cannot be used by that net (allowW, allowP);
#   - two nodes of one layer and row closer than a pad plus the spacing (template m1_sep, m2_sep)
#     are in conflict: they may not carry different nets;
#   - rows are a track apart, which keeps a pad plus the spacing in y.
# Nets are routed one at a time as Steiner trees grown by Dijkstra (binary heap) from the part
# already connected, by negotiated congestion: nodes may be shared (or stand in conflict) while the
# cost of that and a history cost grow from pass to pass, until no two nets share or conflict.
# Fixed order and no randomness, so the result is the same on every run. Pure Tcl.
namespace eval ::ixthal::route {
    variable X; variable Y; variable L; variable allowW; variable allowP; variable conf
    variable adj; variable eallow; variable above
    variable occ; variable hist
    variable ids {}
}

# Build the grid. xs, ys: column and row coordinates; fixed: list of {layer net x0 y0 x1 y1};
# prm: dict with m1_w m2_w m1_pad_x m1_pad_y m2_pad_x m2_pad_y m1_sep m2_sep sp1 sp2 (spacings)
# W H m2_edge m1_edge and costs cost_m1_h cost_m1_v cost_m2_h cost_m2_v cost_via.
proc ::ixthal::route::build {xs ys fixed prm} {
    variable X; variable Y; variable L; variable allowW; variable allowP; variable conf
    variable adj; variable eallow; variable above; variable occ; variable hist; variable ids
    variable NC; variable NR; variable P
    foreach v {X Y L allowW allowP conf adj eallow above occ hist term total vconf vocc vtotal} {
        variable $v
        array unset $v
        array set $v {}
    }
    variable term
    set P $prm
    set e [::ixthal::geom::tiny]
    set NC [llength $xs]; set NR [llength $ys]
    set ids {}
    # fixed shapes by layer
    set fx(1) {}; set fx(2) {}
    foreach s $fixed { lappend fx([lindex $s 0]) [lrange $s 1 end] }
    foreach l {1 2} {
        set w [dict get $prm m${l}_w]
        set px [dict get $prm m${l}_pad_x]; set py [dict get $prm m${l}_pad_y]
        set sp [dict get $prm sp$l]
        set edge [dict get $prm m${l}_edge]
        set Wc [dict get $prm W]
        for {set i 0} {$i < $NC} {incr i} {
            set x [lindex $xs $i]
            for {set j 0} {$j < $NR} {incr j} {
                set y [lindex $ys $j]
                set id [Id $l $i $j]
                lappend ids $id
                set X($id) $x; set Y($id) $y; set L($id) $l
                set occ($id) {}
                set total($id) 0
                set vocc($id) {}
                set vtotal($id) 0
                set hist($id) 0
                set wr [list [expr {$x - $w / 2.0}] [expr {$y - $w / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $w / 2.0}]]
                set pr [list [expr {$x - $px / 2.0}] [expr {$y - $py / 2.0}] [expr {$x + $px / 2.0}] [expr {$y + $py / 2.0}]]
                # inside: nets with a shape that holds the node's whole wire square. A wire square
                # or Via1 pad that overlaps a shape askew (neither spans the other along x or y) is
                # left alone: the union would get a neck or a notch that no bridge closes.
                set inside {}
                lassign $wr wx0 wy0 wx1 wy1
                set diag 0; set diagP 0
                foreach s $fx($l) {
                    lassign $s net x0 y0 x1 y1
                    set r [list $x0 $y0 $x1 $y1]
                    if {$wx0 >= $x0 - $e && $wx1 <= $x1 + $e && $wy0 >= $y0 - $e && $wy1 <= $y1 + $e} {
                        lappend inside $net
                    }
                    if {[Askew $wr $r]} { set diag 1 }
                    if {[Askew $pr $r]} { set diagP 1 }
                }
                set inside [lsort -unique $inside]
                set nearW {}; set nearP {}
                foreach s $fx($l) {
                    lassign $s net x0 y0 x1 y1
                    set r [list $x0 $y0 $x1 $y1]
                    if {[Dist $wr $r] < $sp - $e} {
                        lappend nearW $net
                        # a gap that faces only diagonally cannot be closed by a simple bridge:
                        # such a node is left alone (unless the node already sits in that net)
                        if {[Diagonal $wr $r] && !([llength $inside] == 1 && $net eq [lindex $inside 0])} { set diag 1 }
                    }
                    if {[Dist $pr $r] < $sp - $e} { lappend nearP $net }
                }
                set nearW [lsort -unique $nearW]; set nearP [lsort -unique $nearP]
                set allowW($id) [expr {$diag ? "#" : [Allow $nearW]}]
                set allowP($id) [expr {$diagP ? "#" : [Allow $nearP]}]
                # keep clear of the cell's side edges (abutment)
                if {[lindex $wr 0] < $edge - $e || [lindex $wr 2] > $Wc - $edge + $e} { set allowW($id) # }
                if {[lindex $pr 0] < $edge - $e || [lindex $pr 2] > $Wc - $edge + $e} { set allowP($id) # }
                if {$allowW($id) eq "#"} { set allowP($id) # }
                set term($id) [expr {[llength $inside] == 1 && $allowW($id) eq [lindex $inside 0] ? [lindex $inside 0] : ""}]
            }
        }
    }
    # conflicts: same layer and row, closer than the layer's separation
    foreach l {1 2} {
        set sep [dict get $prm m${l}_sep]
        for {set j 0} {$j < $NR} {incr j} {
            for {set i 0} {$i < $NC} {incr i} {
                set id [Id $l $i $j]
                set c {}
                foreach di {-1 1} {
                    for {set k [expr {$i + $di}]} {$k >= 0 && $k < $NC} {incr k $di} {
                        if {abs([lindex $xs $k] - [lindex $xs $i]) >= $sep - $e} break
                        lappend c [Id $l $k $j]
                    }
                }
                set conf($id) $c
            }
        }
    }
    # Via1 cuts keep V1.b between them whatever their nets: Metal1 nodes of one row closer than a
    # cut plus that spacing
    set vsep [dict get $prm v1_sep]
    for {set j 0} {$j < $NR} {incr j} {
        for {set i 0} {$i < $NC} {incr i} {
            set id [Id 1 $i $j]
            set c {}
            foreach di {-1 1} {
                for {set k [expr {$i + $di}]} {$k >= 0 && $k < $NC} {incr k $di} {
                    if {abs([lindex $xs $k] - [lindex $xs $i]) >= $vsep - $e} break
                    lappend c [Id 1 $k $j]
                }
            }
            set vconf($id) $c
        }
    }
    # edges: along rows and columns on each layer, and Via1 between the layers
    foreach id $ids { set adj($id) {} }
    foreach l {1 2} {
        set w [dict get $prm m${l}_w]
        set sp [dict get $prm sp$l]
        set ch [dict get $prm cost_m${l}_h]; set cv [dict get $prm cost_m${l}_v]
        for {set i 0} {$i < $NC} {incr i} {
            for {set j 0} {$j < $NR} {incr j} {
                set a [Id $l $i $j]
                if {$allowW($a) eq "#"} continue
                foreach {di dj} {1 0 0 1} {
                    set i2 [expr {$i + $di}]; set j2 [expr {$j + $dj}]
                    if {$i2 >= $NC || $j2 >= $NR} continue
                    set b [Id $l $i2 $j2]
                    if {$allowW($b) eq "#"} continue
                    set x0 [expr {min($X($a), $X($b)) - $w / 2.0}]; set x1 [expr {max($X($a), $X($b)) + $w / 2.0}]
                    set y0 [expr {min($Y($a), $Y($b)) - $w / 2.0}]; set y1 [expr {max($Y($a), $Y($b)) + $w / 2.0}]
                    set near {}
                    set diag 0
                    foreach s $fx($l) {
                        lassign $s net sx0 sy0 sx1 sy1
                        set er [list $x0 $y0 $x1 $y1]; set sr [list $sx0 $sy0 $sx1 $sy1]
                        if {[Dist $er $sr] < $sp - $e} {
                            lappend near $net
                            if {[Diagonal $er $sr] && !($term($a) eq $net || $term($b) eq $net)} { set diag 1 }
                        }
                        if {[Askew $er $sr]} { set diag 1 }
                    }
                    set ea [expr {$diag ? "#" : [Allow [lsort -unique $near]]}]
                    if {$ea eq "#"} continue
                    # an edge between two nodes owned by different nets cannot be used
                    set o [Common $allowW($a) $allowW($b) $ea]
                    if {$o eq "#"} continue
                    set len [expr {$dj ? $Y($b) - $Y($a) : $X($b) - $X($a)}]
                    set cost [expr {$len * ($dj ? $cv : $ch)}]
                    lappend adj($a) $b $cost
                    lappend adj($b) $a $cost
                    if {$o ne ""} { set eallow($a,$b) $o; set eallow($b,$a) $o }
                }
            }
        }
    }
    set cvia [dict get $prm cost_via]
    for {set i 0} {$i < $NC} {incr i} {
        for {set j 0} {$j < $NR} {incr j} {
            set a [Id 1 $i $j]; set b [Id 2 $i $j]
            set above($a) $b
            set o [Common $allowP($a) $allowP($b) ""]
            if {$o eq "#" || $allowP($a) eq "#" || $allowP($b) eq "#"} continue
            lappend adj($a) $b $cvia
            lappend adj($b) $a $cvia
            if {$o ne ""} { set eallow($a,$b) $o; set eallow($b,$a) $o }
        }
    }
    return
}

proc ::ixthal::route::Id {l i j} {
    variable NC; variable NR
    return [expr {(($l - 1) * $NC + $i) * $NR + $j}]
}

# "" when no net is near, the net when exactly one is, "#" when two or more are.
proc ::ixthal::route::Allow {nets} {
    switch -- [llength $nets] {
        0 { return "" }
        1 { return [lindex $nets 0] }
        default { return # }
    }
}

# The single owner allowed by several allowances ("" free), or "#" if they disagree.
proc ::ixthal::route::Common {args} {
    set o ""
    foreach a $args {
        if {$a eq ""} continue
        if {$a eq "#"} { return # }
        if {$o eq ""} { set o $a } elseif {$o ne $a} { return # }
    }
    return $o
}

# Do two rectangles overlap askew: they share area, and neither spans the other along x, nor
# along y (a corner of one lies inside the other)?
proc ::ixthal::route::Askew {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    if {!($ax0 < $bx1 && $ax1 > $bx0 && $ay0 < $by1 && $ay1 > $by0)} { return 0 }
    set spanx [expr {($ax0 <= $bx0 && $ax1 >= $bx1) || ($bx0 <= $ax0 && $bx1 >= $ax1)}]
    set spany [expr {($ay0 <= $by0 && $ay1 >= $by1) || ($by0 <= $ay0 && $by1 >= $ay1)}]
    return [expr {!$spanx && !$spany}]
}

# Do two rectangles with a gap face each other only across a corner (their x and y extents both
# apart)?
proc ::ixthal::route::Diagonal {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {($bx0 >= $ax1 || $ax0 >= $bx1) && ($by0 >= $ay1 || $ay0 >= $by1)}]
}

# Euclidean distance between two rectangles {x0 y0 x1 y1} (0 when they touch or overlap).
proc ::ixthal::route::Dist {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max(0.0, $bx0 - $ax1, $ax0 - $bx1)}]
    set dy [expr {max(0.0, $by0 - $ay1, $ay0 - $by1)}]
    return [expr {hypot($dx, $dy)}]
}

# Nodes of layer l on column i, row index j (0-based rows of ys).
proc ::ixthal::route::node {l i j} { return [Id $l $i $j] }

# Terminal nodes: the nodes whose centre lies inside a fixed shape of the net.
proc ::ixthal::route::terminal_nodes {net} {
    variable ids; variable term
    set out {}
    foreach id $ids { if {$term($id) eq $net} { lappend out $id } }
    return $out
}

# Can net use node id as a wire (w) or with a pad (p)?
proc ::ixthal::route::usable {id net {kind w}} {
    variable allowW; variable allowP
    set a [expr {$kind eq "p" ? $allowP($id) : $allowW($id)}]
    return [expr {$a eq "" || $a eq $net}]
}

# Cost of entering node id for net at present-congestion factor pres.
proc ::ixthal::route::Cong {id net pres} {
    variable occ; variable conf; variable hist; variable total
    # total() counts every net; take off the net's own places (while it is routed it has none
    # except the nodes drawn earlier in this same tree)
    set own 0
    foreach n $occ($id) { if {$n eq $net} { incr own } }
    foreach c $conf($id) { foreach n $occ($c) { if {$n eq $net} { incr own } } }
    return [expr {(1.0 + $hist($id)) * (1.0 + $pres * ($total($id) - $own))}]
}

# Shortest path (A*: Dijkstra ordered by cost so far plus a lower bound of the cost to go) from
# the source nodes to the first node of goals (dict id -> terminal index); pins: dict of goal ids
# that are pin spots; drawn: dict of the net's nodes that carry
# metal already. The lower bound is the distance to the nearest goal group's bounding box times the
# cheapest cost per um of the template, which no path can beat. Returns the node path or {}.
proc ::ixthal::route::Dijkstra {sources goals net pres pins {drawn {}}} {
    variable adj; variable allowW; variable allowP; variable eallow; variable L; variable above
    variable X; variable Y; variable P
    variable occ; variable conf; variable hist; variable total; variable vtotal
    set cmin [expr {min([dict get $P cost_m1_h], [dict get $P cost_m1_v], [dict get $P cost_m2_h], [dict get $P cost_m2_v])}]
    # goal groups' bounding boxes
    set boxes [dict create]
    dict for {g t} $goals {
        set x $X($g); set y $Y($g)
        if {![dict exists $boxes $t]} { dict set boxes $t [list $x $y $x $y]; continue }
        lassign [dict get $boxes $t] x0 y0 x1 y1
        dict set boxes $t [list [expr {min($x0, $x)}] [expr {min($y0, $y)}] [expr {max($x1, $x)}] [expr {max($y1, $y)}]]
    }
    set bl [dict values $boxes]
    set heap {}
    array set dist {}
    array set prev {}
    array set done {}
    foreach s $sources {
        # a path that starts on a terminal node draws metal there: it pays for that node's
        # congestion, as a path that ends on one does
        set d0 0.0
        if {![dict exists $drawn $s]} { set d0 [expr {[dict get $P cost_via] * ([Cong $s $net $pres] - 1.0)}] }
        if {[info exists dist($s)] && $dist($s) <= $d0} continue
        set dist($s) $d0
        set h($s) [expr {$cmin * [Lower $X($s) $Y($s) $bl]}]
        HeapPush heap [expr {$d0 + $h($s)}] $s
    }
    while {[llength $heap]} {
        lassign [HeapPop heap] f u
        if {[info exists done($u)]} continue
        set done($u) 1
        if {[dict exists $goals $u]} {
            set path [list $u]
            while {[info exists prev([lindex $path 0])]} {
                set path [linsert $path 0 $prev([lindex $path 0])]
            }
            return $path
        }
        set d $dist($u)
        foreach {v c} $adj($u) {
            if {[info exists done($v)]} continue
            set a $allowW($v)
            if {$a ne "" && $a ne $net} continue
            if {[info exists eallow($u,$v)] && $eallow($u,$v) ne $net} continue
            # congestion of v (inline Cong)
            # the net being routed is ripped up, so total() counts other nets only
            set nd [expr {$d + $c * (1.0 + $hist($v)) * (1.0 + $pres * $total($v))}]
            # a Via1 also pays for the cuts of other nets within V1.b
            if {$L($u) != $L($v)} {
                set m [expr {$L($u) == 1 ? $u : $v}]
                set nd [expr {$nd + $c * $pres * $vtotal($m)}]
            }
            if {![info exists dist($v)] || $nd < $dist($v)} {
                set dist($v) $nd
                set prev($v) $u
                if {![info exists h($v)]} { set h($v) [expr {$cmin * [Lower $X($v) $Y($v) $bl]}] }
                HeapPush heap [expr {$nd + $h($v)}] $v
            }
        }
    }
    return {}
}

# Manhattan distance from (x, y) to the nearest of the boxes {x0 y0 x1 y1}.
proc ::ixthal::route::Lower {x y boxes} {
    set best {}
    foreach b $boxes {
        lassign $b x0 y0 x1 y1
        set d [expr {max(0.0, $x0 - $x, $x - $x1) + max(0.0, $y0 - $y, $y - $y1)}]
        if {$best eq {} || $d < $best} { set best $d }
    }
    return $best
}

# Binary heap of {key value} pairs, smallest key first (ties: smaller value first).
proc ::ixthal::route::HeapPush {hv k v} {
    upvar 1 $hv h
    lappend h [list $k $v]
    set i [expr {[llength $h] - 1}]
    while {$i > 0} {
        set p [expr {($i - 1) / 2}]
        if {![Less [lindex $h $i] [lindex $h $p]]} break
        set t [lindex $h $p]; lset h $p [lindex $h $i]; lset h $i $t
        set i $p
    }
}

proc ::ixthal::route::HeapPop {hv} {
    upvar 1 $hv h
    set top [lindex $h 0]
    set last [lindex $h end]
    set h [lreplace $h end end]
    set n [llength $h]
    if {$n} {
        lset h 0 $last
        set i 0
        while 1 {
            set l [expr {2 * $i + 1}]; set r [expr {$l + 1}]; set m $i
            if {$l < $n && [Less [lindex $h $l] [lindex $h $m]]} { set m $l }
            if {$r < $n && [Less [lindex $h $r] [lindex $h $m]]} { set m $r }
            if {$m == $i} break
            set t [lindex $h $m]; lset h $m [lindex $h $i]; lset h $i $t
            set i $m
        }
    }
    return $top
}

proc ::ixthal::route::Less {a b} {
    set ka [lindex $a 0]; set kb [lindex $b 0]
    if {$ka < $kb} { return 1 }
    if {$ka > $kb} { return 0 }
    return [expr {[lindex $a 1] < [lindex $b 1]}]
}

# Route nets. nets: ordered list of {net terminals pins} where terminals is a list of node lists
# (each already connected inside) and pins a list of candidate pin nodes (Metal2, empty for a net
# without a pin). Returns a dict: ok 1 routes {net {nodes edges pin}} or ok 0 why ... contested {ids}.
proc ::ixthal::route::run {nets passes pres_first pres_growth {stall 0}} {
    variable occ; variable hist; variable conf; variable above; variable X; variable Y; variable L
    set pres $pres_first
    set routes [dict create]
    set over {}
    set best {}; set since 0
    set redo {}
    for {set pass 0} {$pass < $passes} {incr pass} {
        # the nets go in their order, turned by one place each pass (a fixed rotation, no
        # randomness), so that no net always routes first
        set k [expr {[llength $nets] ? $pass % [llength $nets] : 0}]
        foreach item [concat [lrange $nets $k end] [lrange $nets 0 $k-1]] {
            lassign $item net terms pins
            # after the first pass, only the nets on contested nodes are ripped up and routed again
            if {$pass > 0 && ![dict exists $redo $net]} continue
            # rip up
            if {[dict exists $routes $net]} {
                foreach id [dict get $routes $net nodes] { Release $id $net }
                foreach id [dict get $routes $net vias] { ViaRelease $id $net }
            }
            set r [RouteNet $net $terms $pins $pres]
            if {$r eq {}} {
                return [dict create ok 0 why "net $net cannot be routed (pass $pass)" contested {} pass $pass]
            }
            set vias {}
            foreach e [dict get $r edges] {
                lassign $e a b
                if {$L($a) != $L($b)} { lappend vias [expr {$L($a) == 1 ? $a : $b}] }
            }
            dict set r vias [lsort -unique $vias]
            dict set routes $net $r
            foreach id [dict get $r nodes] { Occupy $id $net }
            foreach id [dict get $r vias] { ViaOccupy $id $net }
        }
        set over [Overused]
        if {![llength $over]} {
            return [dict create ok 1 routes $routes pass $pass]
        }
        # stop early when the number of contested nodes has not gone down for `stall` passes
        if {$best eq {} || [llength $over] < $best} { set best [llength $over]; set since 0 } else { incr since }
        if {$stall > 0 && $since >= $stall} break
        # history grows faster on nodes that stay contested
        foreach id $over { incr hist($id) [expr {1 + $since}] }
        set pres [expr {$pres * $pres_growth}]
        variable vocc; variable vconf
        set redo [dict create]
        foreach id $over {
            foreach n $occ($id) { dict set redo $n 1 }
            foreach c $conf($id) { foreach n $occ($c) { dict set redo $n 1 } }
            if {[info exists vconf($id)]} {
                foreach n $vocc($id) { dict set redo $n 1 }
                foreach c $vconf($id) { foreach n $vocc($c) { dict set redo $n 1 } }
            }
        }
    }
    set where [lmap id [lrange $over 0 1] {format "(%s %.3f %.3f)" $L($id) $X($id) $Y($id)}]
    return [dict create ok 0 why "[llength $over] nodes contested after [expr {$pass + 1}] passes, first at [join $where]" contested $over pass $pass]
}

# A net takes or leaves node id: occ() lists the nets on a node, total() counts the nets on a node
# and on the nodes it stands in conflict with.
proc ::ixthal::route::Occupy {id net} {
    variable occ; variable total; variable conf
    lappend occ($id) $net
    incr total($id)
    foreach c $conf($id) { incr total($c) }
}
proc ::ixthal::route::Release {id net} {
    variable occ; variable total; variable conf
    set i [lsearch -exact $occ($id) $net]
    if {$i < 0} return
    set occ($id) [lreplace $occ($id) $i $i]
    incr total($id) -1
    foreach c $conf($id) { incr total($c) -1 }
}

proc ::ixthal::route::ViaOccupy {id net} {
    variable vocc; variable vtotal; variable vconf
    lappend vocc($id) $net
    foreach c $vconf($id) { incr vtotal($c) }
}
proc ::ixthal::route::ViaRelease {id net} {
    variable vocc; variable vtotal; variable vconf
    set i [lsearch -exact $vocc($id) $net]
    if {$i < 0} return
    set vocc($id) [lreplace $vocc($id) $i $i]
    foreach c $vconf($id) { incr vtotal($c) -1 }
}

# Nodes used by two nets, or standing in conflict with a node of another net.
proc ::ixthal::route::Overused {} {
    variable occ; variable conf; variable ids
    set out {}
    foreach id $ids {
        set nets [lsort -unique $occ($id)]
        if {![llength $nets]} continue
        set bad [expr {[llength $nets] > 1}]
        if {!$bad} {
            foreach c $conf($id) {
                foreach n $occ($c) { if {$n ne [lindex $nets 0]} { set bad 1; break } }
                if {$bad} break
            }
        }
        if {$bad} { lappend out $id }
    }
    # Via1 cuts closer than V1.b, of any nets (the same net's too)
    variable vocc; variable vconf
    foreach id $ids {
        if {![info exists vconf($id)] || ![llength $vocc($id)]} continue
        foreach c $vconf($id) {
            if {[llength $vocc($c)]} { lappend out $id $c }
        }
    }
    return [lsort -unique -integer $out]
}

# One net: a Steiner tree grown from its first terminal; the pin spot is reached last. Returns
# {nodes N edges E pin P} (E: list of {a b}) or {}.
proc ::ixthal::route::RouteNet {net terms pins pres} {
    variable above
    # tree: every node already connected (terminal nodes join it whole); nodes: the ones this net
    # draws metal on (path nodes, and the Metal2 kept above its pin), which alone count as used
    set tree [lindex $terms 0]
    set nodes {}
    set edges {}
    set todo [lrange $terms 1 end]
    set pin {}
    while {[llength $todo] || ($pin eq {} && [llength $pins])} {
        set goals [dict create]
        set pinset [dict create]
        if {[llength $todo]} {
            set ti 0
            foreach t $todo { foreach n $t { dict set goals $n $ti }; incr ti }
        } else {
            # a pin spot keeps the Metal2 above it free of other nets; the net's own Metal2 near it
            # becomes part of the pin in the LEF (synth/lef.tcl)
            foreach n $pins { dict set goals $n -1; dict set pinset $n 1 }
        }
        # a terminal already in the tree is reached at no cost (a pin spot pays for its Metal2)
        set hit {}
        if {[llength $todo]} {
            foreach n $tree { if {[dict exists $goals $n]} { set hit $n; break } }
        }
        if {$hit ne {}} {
            set path [list $hit]
        } else {
            set drawn [dict create]
            foreach n $nodes { dict set drawn $n 1 }
            set path [Dijkstra $tree $goals $net $pres $pinset $drawn]
            if {$path eq {}} { return {} }
        }
        set reached [lindex $path end]
        set prev {}
        foreach n $path {
            if {$n ni $nodes} { lappend nodes $n }
            if {$prev ne {}} { lappend edges [list $prev $n] }
            lappend tree $n
            set prev $n
        }
        set ti [dict get $goals $reached]
        if {$ti < 0} {
            set pin $reached

        } else {
            foreach n [lindex $todo $ti] { lappend tree $n }
            set todo [lreplace $todo $ti $ti]
        }
    }
    return [dict create nodes $nodes edges $edges pin $pin]
}

# Coordinates and layer of a node.
proc ::ixthal::route::where {id} {
    variable X; variable Y; variable L
    return [list $L($id) $X($id) $Y($id)]
}

# Nodes free for net (usable as a wire, not used by another net, in conflict with none).
proc ::ixthal::route::free_for {id net} {
    variable occ; variable conf
    if {![usable $id $net w]} { return 0 }
    foreach n $occ($id) { if {$n ne $net} { return 0 } }
    foreach c $conf($id) { foreach n $occ($c) { if {$n ne $net} { return 0 } } }
    return 1
}

# The grid neighbour of node id one column (di) or one row (dj) away, or {} past the grid's edge.
proc ::ixthal::route::Neighbour {id di dj} {
    variable NC; variable NR; variable L
    set l $L($id)
    set rest [expr {$id - ($l - 1) * $NC * $NR}]
    set i [expr {$rest / $NR + $di}]; set j [expr {$rest % $NR + $dj}]
    if {$i < 0 || $i >= $NC || $j < 0 || $j >= $NR} { return {} }
    return [Id $l $i $j]
}
proc ::ixthal::route::row_neighbour {id di} { return [Neighbour $id $di 0] }
proc ::ixthal::route::col_neighbour {id dj} { return [Neighbour $id 0 $dj] }

# Is there a usable edge a-b for net?
proc ::ixthal::route::edge_ok {a b net} {
    variable adj; variable eallow
    set i [lsearch -exact $adj($a) $b]
    if {$i < 0 || $i % 2} { return 0 }
    if {[info exists eallow($a,$b)] && $eallow($a,$b) ne $net} { return 0 }
    return 1
}

# Mark node id as used by net (after routing: min-area extensions).
proc ::ixthal::route::claim {id net} {
    variable occ
    if {$net ni $occ($id)} { Occupy $id $net }
}

# Pin spots of a net: Metal2 nodes on a pin track (x = k * site) where the net may have a Metal2
# pad. The pin is that pad: a block router lands a Via2 on it from Metal3 (the cell has no Metal3)
# and needs no Metal2 of its own around it.
proc ::ixthal::route::pin_candidates {net site} {
    variable ids; variable X; variable L
    set out {}
    foreach id $ids {
        if {$L($id) != 2} continue
        set k [expr {round($X($id) / $site)}]
        if {abs($X($id) - $k * $site) > [::ixthal::geom::tiny]} continue
        if {![usable $id $net p]} continue
        lappend out $id
    }
    return $out
}

# Forbid a Via1 pad (and so a via or a pin) on Metal1 node id: its Metal1 group is too small to
# take one without more Metal1 (the planner asks this of small terminals).
proc ::ixthal::route::nopad {id} {
    variable allowP; variable adj; variable above
    set allowP($id) #
    set b $above($id)
    foreach {u v} [list $id $b $b $id] {
        set keep {}
        foreach {n c} $adj($u) { if {$n != $v} { lappend keep $n $c } }
        set adj($u) $keep
    }
}
