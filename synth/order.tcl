# Diffusion ordering: splits one device row (all NMOS or all PMOS) into chains along shared
# source/drain nodes (Euler trails, Fleury's rule), so that neighbours in a chain share a diffusion.
# Fixed order everywhere (sorted names), so two runs give the same chains.
namespace eval ::ixthal::order {}

# devs: list of device dicts (name d s ...). Returns a list of chains; a chain is
# {node0 dev1 node1 dev2 node2 ...} where dev_i joins node_{i-1} and node_i.
proc ::ixthal::order::chains {devs} {
    set edges [dict create]
    foreach d [lsort -command {apply {{a b} {string compare [dict get $a name] [dict get $b name]}}} $devs] {
        dict set edges [dict get $d name] [list [dict get $d d] [dict get $d s]]
    }
    set result {}
    while {[dict size $edges] > 0} {
        set start [StartNode $edges]
        set chain [list $start]
        set cur $start
        while 1 {
            set cand [EdgesAt $edges $cur]
            if {[llength $cand] == 0} break
            set pick {}
            foreach e $cand {
                if {[llength $cand] == 1 || ![IsBridge $edges $e $cur]} { set pick $e; break }
            }
            if {$pick eq {}} { set pick [lindex $cand 0] }
            lassign [dict get $edges $pick] a b
            set nxt [expr {$a eq $cur ? $b : $a}]
            dict unset edges $pick
            lappend chain $pick $nxt
            set cur $nxt
        }
        lappend result $chain
    }
    return $result
}

proc ::ixthal::order::Degree {edges} {
    set deg [dict create]
    dict for {e ab} $edges {
        foreach n $ab { dict incr deg $n }
    }
    return $deg
}

# Start at the first odd-degree node (sorted), else at the first node.
proc ::ixthal::order::StartNode {edges} {
    set deg [Degree $edges]
    set nodes [lsort [dict keys $deg]]
    foreach n $nodes {
        if {[dict get $deg $n] % 2} { return $n }
    }
    return [lindex $nodes 0]
}

proc ::ixthal::order::EdgesAt {edges node} {
    set out {}
    foreach e [lsort [dict keys $edges]] {
        if {$node in [dict get $edges $e]} { lappend out $e }
    }
    return $out
}

proc ::ixthal::order::Reach {edges from} {
    set seen [dict create $from 1]
    set todo [list $from]
    while {[llength $todo]} {
        set n [lindex $todo 0]
        set todo [lrange $todo 1 end]
        dict for {e ab} $edges {
            lassign $ab a b
            foreach {x y} [list $a $b $b $a] {
                if {$x eq $n && ![dict exists $seen $y]} { dict set seen $y 1; lappend todo $y }
            }
        }
    }
    return [dict size $seen]
}

# An edge is a bridge (for Fleury) when taking it leaves fewer nodes reachable from cur.
proc ::ixthal::order::IsBridge {edges e cur} {
    set before [Reach $edges $cur]
    set rest [dict remove $edges $e]
    lassign [dict get $edges $e] a b
    set other [expr {$a eq $cur ? $b : $a}]
    if {$other eq $cur} { return 0 }
    set after [Reach $rest $other]
    # other side cut off from cur: count what cur still reaches through the rest
    set cutoff [expr {[Reach $rest $cur] < $before}]
    return $cutoff
}

# Columns for one row: returns a list of column records {k kind net dev} where kind is sd or gate,
# first column 1. Chains follow each other with no shared column between chains; where the two
# source/drain columns that meet at a chain break both carry signal nets (not in `quiet`), an empty
# column is left between them, since both need a Via1 on the same row and two Via1 of different
# nets may not stand on neighbouring columns.
proc ::ixthal::order::columns {chains devmap {quiet {}}} {
    set cols {}
    set k 1
    set prevnet {}
    foreach ch $chains {
        set first [lindex $ch 0]
        if {$prevnet ne {} && $prevnet ni $quiet && $first ni $quiet && $prevnet ne $first} {
            incr k
        }
        foreach {node dev} [concat $ch {{}}] {
            lappend cols [list $k sd $node {}]
            incr k
            if {$dev eq {}} break
            lappend cols [list $k gate [dict get $devmap $dev g] $dev]
            incr k
        }
        set prevnet [lindex $ch end]
    }
    return $cols
}

# Variants of one row's chain list, in a fixed order: identity, then each chain reversed in turn,
# then the chain order rotated. Used by the synthesiser when a placement does not route.
proc ::ixthal::order::variants {chains} {
    set out [list $chains]
    set n [llength $chains]
    for {set i 0} {$i < $n} {incr i} {
        set v $chains
        lset v $i [lreverse [lindex $chains $i]]
        lappend out $v
    }
    set all [list]
    foreach c $chains { lappend all [lreverse $c] }
    lappend out $all
    for {set r 1} {$r < $n} {incr r} {
        lappend out [concat [lrange $chains $r end] [lrange $chains 0 $r-1]]
    }
    return $out
}
