# Grid router for one cell: two layers (1 = Metal1, 2 = Metal2) on the template's track grid
# (column k at x = k * site, row j at y = j * track). Metal2 nodes exist on every inner column
# and row; Metal1 nodes exist only on terminal stubs (fixed, owned by their net) and on the
# template's free Metal1 rows. Nets are routed one at a time as Steiner trees grown by Dijkstra
# from the part already connected. The spacing rules that the grid pitch does not already keep are
# kept by two checks: no two Via1 of different nets on neighbouring columns of one row (their
# Metal2 endcaps run along x), and Via1 only where the Metal1 pad fits (flag per node).
namespace eval ::ixthal::route {}

# Create a routing problem. K: columns 1..K-1 usable; J: rows 1..J-1 usable.
proc ::ixthal::route::new {K J cost_via passes {pres_first 1} {pres_growth 2}} {
    return [dict create K $K J $J m1 {} owner {} via_ok {} m1join {} vias {} terms {} \
                cost_via $cost_via passes $passes pres_first $pres_first pres_growth $pres_growth]
}

proc ::ixthal::route::key {l k j} { return "$l,$k,$j" }

# Declare a Metal1 node; owner "" means free. via: 1 if a Via1 may land here.
proc ::ixthal::route::m1node {pvar k j owner via} {
    upvar 1 $pvar p
    set key [key 1 $k $j]
    dict set p m1 $key 1
    dict set p via_ok $key $via
    if {$owner ne ""} { dict set p owner $key $owner }
}

# Declare that Metal1 may join two vertically neighbouring Metal1 nodes (k,j)-(k,j+1).
proc ::ixthal::route::m1join {pvar k j1 j2} {
    upvar 1 $pvar p
    dict set p m1join "$k,$j1,$j2" 1
    dict set p m1join "$k,$j2,$j1" 1
}

# Reserve a node for a net (or for nobody, owner "#").
proc ::ixthal::route::reserve {pvar l k j owner} {
    upvar 1 $pvar p
    dict set p owner [key $l $k $j] $owner
}

# A terminal: a list of Metal1 nodes {k j} of one net that are already connected (a stub).
proc ::ixthal::route::terminal {pvar net nodes} {
    upvar 1 $pvar p
    set t {}
    if {[dict exists $p terms $net]} { set t [dict get $p terms $net] }
    lappend t $nodes
    dict set p terms $net $t
}

proc ::ixthal::route::OwnerOf {p key} {
    if {[dict exists $p owner $key]} { return [dict get $p owner $key] }
    return ""
}

proc ::ixthal::route::Usable {p key net} {
    set o [OwnerOf $p $key]
    return [expr {$o eq "" || $o eq $net}]
}

# Via at (k,j) for net: Metal1 node there with via allowed, and no other net's via on k-1 or k+1.
proc ::ixthal::route::ViaOk {p k j net} {
    set k1 [key 1 $k $j]
    if {![dict exists $p m1 $k1] || ![dict get $p via_ok $k1]} { return 0 }
    foreach dk {-1 1} {
        set nk [expr {$k + $dk}]
        if {[dict exists $p vias "$nk,$j"] && [dict get $p vias "$nk,$j"] ne $net} { return 0 }
    }
    return 1
}

proc ::ixthal::route::Neighbours {p l k j net} {
    set K [dict get $p K]; set J [dict get $p J]
    set out {}
    if {$l == 2} {
        foreach {dk dj} {1 0 -1 0 0 1 0 -1} {
            set nk [expr {$k + $dk}]; set nj [expr {$j + $dj}]
            if {$nk < 1 || $nk > $K - 1 || $nj < 1 || $nj > $J - 1} continue
            set nkey [key 2 $nk $nj]
            if {[Usable $p $nkey $net]} { lappend out [list 2 $nk $nj 1] }
        }
        if {[ViaOk $p $k $j $net] && [Usable $p [key 1 $k $j] $net]} {
            lappend out [list 1 $k $j [dict get $p cost_via]]
        }
    } else {
        foreach dk {1 -1} {
            set nk [expr {$k + $dk}]
            set nkey [key 1 $nk $j]
            # horizontal Metal1 moves only along free routing rows (both nodes routable)
            if {[dict exists $p m1 $nkey] && [dict exists $p m1 [key 1 $k $j]] \
                    && [dict exists $p rowm1 $j] && [Usable $p $nkey $net]} {
                lappend out [list 1 $nk $j 1]
            }
        }
        foreach dj {1 -1} {
            set nj [expr {$j + $dj}]
            if {[dict exists $p m1join "$k,$j,$nj"] && [Usable $p [key 1 $k $nj] $net]} {
                lappend out [list 1 $k $nj 1]
            }
        }
        if {[ViaOk $p $k $j $net] && [Usable $p [key 2 $k $j] $net]} {
            lappend out [list 2 $k $j [dict get $p cost_via]]
        }
    }
    return $out
}

# Route every net with two or more terminals by negotiated congestion: every net is routed as a
# Steiner tree grown by Dijkstra, nodes may be shared while the cost of sharing and a history cost
# on contested nodes grow from pass to pass, until no node is used by two nets. Fixed order and no
# randomness, so the result is the same on every run. Stores key routes: net -> list of steps
# {l1 k1 j1 l2 k2 j2}; fails with an error naming the contested nodes after the last pass.
proc ::ixthal::route::run {pvar order} {
    upvar 1 $pvar p
    set passes [dict get $p passes]
    dict set p routes {}
    dict set p hist {}
    set nets {}
    foreach net $order {
        if {![dict exists $p terms $net]} continue
        foreach t [dict get $p terms $net] { foreach n $t { dict set p owner [key 1 {*}$n] $net } }
        if {[llength [dict get $p terms $net]] >= 2} { lappend nets $net }
    }
    set use [dict create]      ;# node -> {net ...} of the current routes
    set pres [dict get $p pres_first]
    for {set pass 0} {$pass < $passes} {incr pass} {
        foreach net $nets {
            # rip up this net
            if {[dict exists $p routes $net]} {
                foreach key [dict get $p nodes_$net] {
                    set l [lsearch -all -inline -not -exact [dict get $use $key] $net]
                    dict set use $key $l
                }
                foreach v [dict keys [dict get $p vias]] {
                    if {[dict get $p vias $v] eq $net} { dict unset p vias $v }
                }
            }
            set r [RouteNet $p $net $use $pres]
            if {$r eq {}} { error "route: net $net cannot be routed (pass $pass)" }
            lassign $r steps nodes vias
            dict set p routes $net $steps
            dict set p nodes_$net $nodes
            foreach key $nodes {
                if {![dict exists $use $key]} { dict set use $key {} }
                dict lappend use $key $net
            }
            foreach v $vias { dict set p vias $v $net }
        }
        set over {}
        dict for {key l} $use {
            if {[llength [lsort -unique $l]] > 1} { lappend over $key }
        }
        if {![llength $over]} {
            foreach net $nets { foreach key [dict get $p nodes_$net] { dict set p owner $key $net } }
            return $p
        }
        foreach key $over {
            set h [expr {[dict exists $p hist $key] ? [dict get $p hist $key] : 0}]
            dict set p hist $key [expr {$h + 1}]
        }
        set pres [expr {$pres * [dict get $p pres_growth]}]
    }
    error "route: contested after $passes passes: [join $over]"
}

# One net: a Steiner tree grown from its first terminal. Returns {steps nodes vias} or {}.
proc ::ixthal::route::RouteNet {p net use pres} {
    set terms [dict get $p terms $net]
    set tree {}
    foreach n [lindex $terms 0] { lappend tree [key 1 {*}$n] }
    set todo [lrange $terms 1 end]
    set steps {}; set nodes {}; set vias {}
    # vias placed by this net so far count for its own later paths
    while {[llength $todo]} {
        set goals [dict create]
        set ti 0
        foreach t $todo {
            foreach n $t { dict set goals [key 1 {*}$n] $ti }
            incr ti
        }
        set path [Dijkstra $p $tree $goals $net $use $pres]
        if {$path eq {}} { return {} }
        set reached [dict get $goals [lindex $path end]]
        set prev {}
        foreach key $path {
            if {$key ni $nodes} { lappend nodes $key }
            if {$prev ne {}} {
                lassign [split $prev ,] l1 k1 j1
                lassign [split $key ,] l2 k2 j2
                lappend steps [list $l1 $k1 $j1 $l2 $k2 $j2]
                if {$l1 != $l2} { lappend vias "$k1,$j1"; dict set p vias "$k1,$j1" $net }
            }
            lappend tree $key
            set prev $key
        }
        foreach n [lindex $todo $reached] { lappend tree [key 1 {*}$n] }
        set todo [lreplace $todo $reached $reached]
    }
    return [list $steps $nodes $vias]
}

proc ::ixthal::route::NodeCost {p key net use pres} {
    set c 1.0
    if {[dict exists $p hist $key]} { set c [expr {$c + [dict get $p hist $key]}] }
    if {[dict exists $use $key]} {
        set others [llength [lsearch -all -inline -not -exact [dict get $use $key] $net]]
        set c [expr {$c * (1.0 + $pres * $others)}]
    }
    return $c
}

# Dijkstra over the grid; the open set is sorted by C code (lsort -stride) at each step.
proc ::ixthal::route::Dijkstra {p sources goals net use pres} {
    set dist [dict create]
    set from [dict create]
    set open [dict create]
    set done [dict create]
    foreach s $sources { dict set dist $s 0.0; dict set open $s 0.0 }
    while {[dict size $open]} {
        lassign [lsort -stride 2 -index 1 -real $open] best bd
        dict unset open $best
        dict set done $best 1
        if {[dict exists $goals $best] && $best ni $sources} {
            set path [list $best]
            while {[dict exists $from [lindex $path 0]]} {
                set path [linsert $path 0 [dict get $from [lindex $path 0]]]
            }
            return $path
        }
        lassign [split $best ,] l k j
        foreach nb [Neighbours $p $l $k $j $net] {
            lassign $nb nl nk nj c
            set nkey [key $nl $nk $nj]
            if {[dict exists $done $nkey]} continue
            set nd [expr {$bd + $c * [NodeCost $p $nkey $net $use $pres]}]
            if {![dict exists $dist $nkey] || $nd < [dict get $dist $nkey]} {
                dict set dist $nkey $nd
                dict set from $nkey $best
                dict set open $nkey $nd
            }
        }
    }
    return {}
}
