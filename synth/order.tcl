# Diffusion ordering: splits one device row (all NMOS or all PMOS) into chains along shared
# source/drain nodes, so that neighbours in a chain share one diffusion and one contact column.
# A row is a multigraph: nodes are nets, edges are fingers (a device drawn in nf fingers is nf
# parallel edges). A chain is an Euler trail; a row needs at least max(1, odd/2) chains per
# connected part (odd = nodes of odd degree). covers returns several minimal chain sets, each made
# by pairing the odd nodes with virtual edges, walking an Euler circuit (Hierholzer) and cutting it
# at the virtual edges. Fixed order everywhere (sorted names, fixed rotations), so two runs give the
# same chains.
namespace eval ::ixthal::order {}

# fingers: list of dicts {id a b g dev}. Returns a list of covers; a cover is a list of chains; a
# chain is {node0 id1 node1 id2 node2 ...} where finger id_k joins node_{k-1} and node_k.
# At most `limit` distinct covers.
proc ::ixthal::order::covers {fingers limit} {
    set edges [dict create]
    foreach f [lsort -command {apply {{a b} {string compare [dict get $a id] [dict get $b id]}}} $fingers] {
        dict set edges [dict get $f id] [list [dict get $f a] [dict get $f b] [dict get $f dev]]
    }
    if {![dict size $edges]} { return [list {}] }
    set comps [Components $edges]
    # per component: its variants (lists of chains); the covers are the combinations, taken in a
    # fixed diagonal order so that each component's variants all appear early
    set pervar {}
    foreach comp $comps {
        lappend pervar [ComponentCovers $comp $limit]
    }
    set out {}
    set seen [dict create]
    set n [llength $pervar]
    set maxv 0
    foreach v $pervar { set maxv [expr {max($maxv, [llength $v])}] }
    for {set k 0} {$k < $maxv * $n + 1 && [llength $out] < $limit} {incr k} {
        set cover {}
        set i 0
        foreach v $pervar {
            set idx [expr {($k + $i * ($k / [llength $v])) % [llength $v]}]
            lappend cover {*}[lindex $v $idx]
            incr i
        }
        set key [lsort $cover]
        if {[dict exists $seen $key]} continue
        dict set seen $key 1
        lappend out $cover
    }
    return $out
}

# Connected parts of the multigraph: list of edge dicts.
proc ::ixthal::order::Components {edges} {
    set parent [dict create]
    dict for {e ab} $edges {
        lassign $ab a b
        foreach n [list $a $b] { if {![dict exists $parent $n]} { dict set parent $n $n } }
        set ra [Find parent $a]; set rb [Find parent $b]
        if {$ra ne $rb} { dict set parent $rb $ra }
    }
    set groups [dict create]
    dict for {e ab} $edges {
        dict set groups [Find parent [lindex $ab 0]] $e $ab
    }
    set out {}
    foreach r [lsort [dict keys $groups]] { lappend out [dict get $groups $r] }
    return $out
}

proc ::ixthal::order::Find {pv x} {
    upvar 1 $pv p
    while {[dict get $p $x] ne $x} { set x [dict get $p $x] }
    return $x
}

proc ::ixthal::order::Degree {edges} {
    set deg [dict create]
    dict for {e ab} $edges {
        dict incr deg [lindex $ab 0]
        dict incr deg [lindex $ab 1]
    }
    return $deg
}

# All pairings of a sorted list of an even number of nodes (at most `limit`).
proc ::ixthal::order::Pairings {nodes limit} {
    if {![llength $nodes]} { return [list {}] }
    set first [lindex $nodes 0]
    set out {}
    for {set i 1} {$i < [llength $nodes]} {incr i} {
        set rest [lreplace [lrange $nodes 1 end] $i-1 $i-1]
        foreach p [Pairings $rest $limit] {
            lappend out [concat [list [list $first [lindex $nodes $i]]] $p]
            if {[llength $out] >= $limit} { return $out }
        }
    }
    return $out
}

# Minimal chain sets of one connected part.
proc ::ixthal::order::ComponentCovers {edges limit} {
    set deg [Degree $edges]
    set odd {}
    foreach n [lsort [dict keys $deg]] { if {[dict get $deg $n] % 2} { lappend odd $n } }
    set nodes [lsort [dict keys $deg]]
    set out {}
    set seen [dict create]
    set nedges [dict size $edges]
    foreach pairing [Pairings $odd $limit] {
        # virtual edges close the odd nodes in pairs
        set all $edges
        set vi 0
        foreach pr $pairing {
            dict set all "~v[incr vi]" [list {*}$pr ~]
        }
        foreach rot [Rotations $nedges $limit] {
            foreach start [expr {[llength $pairing] ? [list {}] : $nodes}] {
                set circ [Circuit $all $rot $start]
                set chains [Cut $circ]
                set key [lsort $chains]
                if {[dict exists $seen $key]} continue
                dict set seen $key 1
                lappend out $chains
                if {[llength $out] >= $limit} { return $out }
            }
        }
    }
    return $out
}

# The edge-order rotations tried by Circuit: the first `limit` of 0 .. n-1.
proc ::ixthal::order::Rotations {n limit} {
    set out {0}
    for {set r 1} {$r < $n && [llength $out] < $limit} {incr r} { lappend out $r }
    return $out
}

# Euler circuit by Hierholzer. Edges at a node are taken in sorted order rotated by rot; a virtual
# edge (~v...) last; a finger of the same device as the edge just taken first (so fingers of one
# device stay neighbours where the graph allows). Returns {node0 e1 node1 e2 ...}.
proc ::ixthal::order::Circuit {edges rot start} {
    set inc [dict create]
    foreach e [lsort [dict keys $edges]] {
        lassign [dict get $edges $e] a b
        dict lappend inc $a $e
        if {$b ne $a} { dict lappend inc $b $e }
    }
    set used [dict create]
    if {$start eq {}} {
        # start at a virtual edge's end, so the cut chains start at chain ends
        foreach e [lsort [dict keys $edges]] {
            if {[string match ~* $e]} { set start [lindex [dict get $edges $e] 0]; break }
        }
    }
    if {$start eq {}} { set start [lindex [lsort [dict keys $inc]] 0] }
    # stack of {node edge-in}
    set stack [list [list $start {}]]
    set circ {}
    while {[llength $stack]} {
        lassign [lindex $stack end] v ein
        set pick [Pick $edges $inc $used $v $ein $rot]
        if {$pick eq {}} {
            set stack [lrange $stack 0 end-1]
            set circ [linsert $circ 0 $v $ein]
        } else {
            dict set used $pick 1
            lassign [dict get $edges $pick] a b
            set w [expr {$a eq $v ? $b : $a}]
            lappend stack [list $w $pick]
        }
    }
    # circ is {v0 {} v1 e1 v2 e2 ...} with e_k entering v_k: reorder to {v0 e1 v1 e2 v2 ...}
    set out [list [lindex $circ 0]]
    for {set i 2} {$i < [llength $circ]} {incr i 2} {
        lappend out [lindex $circ $i+1] [lindex $circ $i]
    }
    return $out
}

proc ::ixthal::order::Pick {edges inc used v ein rot} {
    if {![dict exists $inc $v]} { return {} }
    set cand {}
    foreach e [dict get $inc $v] { if {![dict exists $used $e]} { lappend cand $e } }
    if {![llength $cand]} { return {} }
    # a sibling finger of the edge just taken
    if {$ein ne {} && ![string match ~* $ein]} {
        set dev [lindex [dict get $edges $ein] 2]
        foreach e $cand {
            if {![string match ~* $e] && [lindex [dict get $edges $e] 2] eq $dev} { return $e }
        }
    }
    set real {}; set virt {}
    foreach e $cand { if {[string match ~* $e]} { lappend virt $e } else { lappend real $e } }
    if {[llength $real]} {
        set r [expr {$rot % [llength $real]}]
        return [lindex [concat [lrange $real $r end] [lrange $real 0 $r-1]] 0]
    }
    return [lindex $virt 0]
}

# Cut a circuit {v0 e1 v1 ... ek vk} at its virtual edges into chains of real edges.
proc ::ixthal::order::Cut {circ} {
    # rotate so the circuit starts right after a virtual edge (if any)
    set n [expr {([llength $circ] - 1) / 2}]
    set first -1
    for {set i 0} {$i < $n} {incr i} {
        if {[string match ~* [lindex $circ [expr {2 * $i + 1}]]]} { set first $i; break }
    }
    if {$first < 0} { return [list $circ] }
    # edges and nodes as a cyclic sequence
    set es {}; set vs {}
    for {set i 0} {$i < $n} {incr i} {
        lappend vs [lindex $circ [expr {2 * $i}]]
        lappend es [lindex $circ [expr {2 * $i + 1}]]
    }
    set chains {}
    set cur {}
    for {set k 1} {$k <= $n} {incr k} {
        set i [expr {($first + $k) % $n}]
        set e [lindex $es $i]
        set v [lindex $vs $i]
        if {[string match ~* $e]} {
            if {[llength $cur]} { lappend cur $v; lappend chains $cur }
            set cur {}
            continue
        }
        if {![llength $cur]} { set cur [list $v $e] } else { lappend cur $v $e }
    }
    return $chains
}

# Number of chains a row needs at least: per connected part max(1, odd/2).
proc ::ixthal::order::min_chains {fingers} {
    set edges [dict create]
    foreach f $fingers { dict set edges [dict get $f id] [list [dict get $f a] [dict get $f b] [dict get $f dev]] }
    set total 0
    foreach comp [Components $edges] {
        set odd 0
        dict for {n d} [Degree $comp] { if {$d % 2} { incr odd } }
        incr total [expr {max(1, $odd / 2)}]
    }
    return $total
}
