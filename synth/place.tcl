# Placement: devices into fingers, fingers into chains (synth/order.tcl), chains into the two
# device rows on one column grid, and a ranking of the candidate placements by width and by how
# much wiring they ask for. Pure Tcl.
#
# Columns: column c sits at x = x0 + c * h (h: half the contacted device pitch). Even columns hold
# source/drain contacts, odd columns gates. A chain of n fingers starting at column s takes the
# columns s .. s + 2n; the next chain of the row starts two columns after the previous one ends
# (one empty gate slot: the diffusion break).
namespace eval ::ixthal::place {}

proc ::ixthal::place::T {key} { return [::ixthal::plan::T $key] }

# Device pitch half and the first source/drain column's x, from the rule table and the template:
#   pitch = L + 2 Cnt.f + Cnt.a (gate, contact space on both sides, contact: Layout Rules 5.14);
#   x0 = half the ring side segment + the ring gap + Cnt.c + half a Cont.
proc ::ixthal::place::half_pitch {l} {
    set p [expr {$l + 2 * [::ixthal::rules::get Cnt_f] + [::ixthal::rules::get Cnt_a]}]
    return [::ixthal::geom::snap [expr {$p / 2.0}]]
}
proc ::ixthal::place::x0 {} {
    return [::ixthal::geom::snap [expr {[T tie_w] / 2.0 + [T ring_gap] + [::ixthal::rules::get Cnt_c] + [::ixthal::rules::get Cnt_a] / 2.0}]]
}

# Split the gate netlist's devices into fingers. A device wider than its row's widest finger
# (template wn_max / wp_max) is drawn in nf fingers of w/nf, the smallest nf whose finger width
# lies on the manufacturing grid. Returns dict n -> fingers, p -> fingers, l -> the gate length.
# A finger: {id dev type g a b w l nf k}.
proc ::ixthal::place::fingers {g} {
    set out [dict create n {} p {}]
    set ls {}
    set grid [::ixthal::rules::get grid]
    foreach d [dict get $g devices] {
        set type [dict get $d type]
        set w [dict get $d w]
        set max [expr {$type eq "nmos" ? [T wn_max] : [T wp_max]}]
        set units [expr {round($w / $grid)}]
        set nf [expr {int(ceil($w / $max - [::ixthal::geom::tiny]))}]
        while {$units % $nf} { incr nf }
        set wf [::ixthal::geom::snap [expr {$units / $nf * $grid}]]
        if {$wf > $max + [::ixthal::geom::tiny]} {
            error "place: device [dict get $d name] (W $w) cannot be split into fingers of at most $max um on the grid"
        }
        if {$wf < [::ixthal::rules::get Act_a] - [::ixthal::geom::tiny]} {
            error "place: device [dict get $d name] (W $w) splits into fingers on the grid only $wf um wide, below Act_a (minimum Activ width); choose a width that $nf does not have to divide"
        }
        lappend ls [dict get $d l]
        for {set k 1} {$k <= $nf} {incr k} {
            set id [expr {$nf == 1 ? [dict get $d name] : "[dict get $d name]/$k"}]
            dict lappend out [expr {$type eq "nmos" ? "n" : "p"}] [dict create id $id dev [dict get $d name] \
                type $type g [dict get $d g] a [dict get $d d] b [dict get $d s] w $wf l [dict get $d l] nf $nf k $k]
        }
    }
    set ls [lsort -unique -real $ls]
    if {[llength $ls] > 1} {
        error "place: the devices ask for gate lengths [join $ls {, }] um; one cell's devices share one column grid and so one gate length"
    }
    dict set out l [lindex $ls 0]
    return $out
}

# Fingers of one width class: two neighbours in a chain share a diffusion only when their
# fingers are equally wide. The generator aligns each device at its gate-contact side, so a narrower
# device's GatPoly end cap would stand beside the wider one's diffusion closer than Gat.d (Layout
# Rules 5.8).
proc ::ixthal::place::Classes {fingers} {
    set by [dict create]
    foreach f $fingers {
        dict lappend by [dict get $f w] [dict create id [dict get $f id] a [dict get $f a] b [dict get $f b] dev [dict get $f dev]]
    }
    return [lmap k [lsort -real [dict keys $by]] {dict get $by $k}]
}

# Chain sets of one row: a chain set per width class, combined in a fixed order (the i-th set of
# every class, wrapping around), at most `limit`.
proc ::ixthal::place::RowCovers {fingers limit} {
    set per [lmap cls [Classes $fingers] {::ixthal::order::covers $cls $limit}]
    if {![llength $per]} { return [list {}] }
    set most 0
    foreach p $per { set most [expr {max($most, [llength $p])}] }
    set out {}
    for {set i 0} {$i < $most} {incr i} {
        set cover {}
        foreach p $per { lappend cover {*}[lindex $p [expr {$i % [llength $p]}]] }
        lappend out $cover
    }
    return $out
}

# Arrangements of one cover (a list of chains): every order and orientation of the chains while
# there are few (at most `limit`), else a fixed subset (identity, reversed, each chain flipped,
# rotations).
proc ::ixthal::place::arrangements {chains limit} {
    set m [llength $chains]
    if {$m == 0} { return [list {}] }
    set out {}
    foreach perm [Perms $chains $limit] {
        set nflip [expr {1 << $m}]
        for {set f 0} {$f < $nflip} {incr f} {
            set a {}
            set i 0
            foreach c $perm {
                lappend a [expr {($f >> $i) & 1 ? [lreverse $c] : $c}]
                incr i
            }
            lappend out $a
            if {[llength $out] >= $limit} { return $out }
        }
    }
    return $out
}

proc ::ixthal::place::Perms {items limit} {
    if {[llength $items] <= 1} { return [list $items] }
    set out {}
    for {set i 0} {$i < [llength $items]} {incr i} {
        set rest [lreplace $items $i $i]
        foreach p [Perms $rest $limit] {
            lappend out [concat [list [lindex $items $i]] $p]
            if {[llength $out] >= $limit} { return $out }
        }
    }
    return $out
}

# Row items from an arrangement: list of {start chain}, packed from column `offset` with one
# empty gate slot between chains.
proc ::ixthal::place::pack {arr offset} {
    set items {}
    set c $offset
    foreach ch $arr {
        lappend items [list $c $ch]
        set n [expr {([llength $ch] - 1) / 2}]
        set c [expr {$c + 2 * $n + 2}]
    }
    return $items
}

# Last source/drain column of a row (-1 for an empty row).
proc ::ixthal::place::row_end {items} {
    set e -1
    foreach it $items {
        lassign $it s ch
        set e [expr {max($e, $s + [llength $ch] - 1)}]
    }
    return $e
}

# Column records of a row: {c kind net finger} with kind sd or gate; fmap: finger id -> finger.
proc ::ixthal::place::columns {items fmap} {
    set out {}
    foreach it $items {
        lassign $it c ch
        foreach {node f} [concat $ch {{}}] {
            lappend out [list $c sd $node {}]
            incr c
            if {$f eq {}} break
            lappend out [list $c gate [dict get $fmap $f g] $f]
            incr c
        }
    }
    return $out
}

# Wiring measure of a placement: per net (supplies left out) the columns of its terminals on both
# rows; returns {maxdensity span misalign rowdensity}: the most nets whose span covers one column
# boundary, the sum of the spans, how far each input's NMOS gates stand from its nearest PMOS gate,
# and the most nets of one row's source/drain columns alone over one column boundary of that row.
# Placements are ranked by width, then by maxdensity plus rowdensity, then by span plus misalign.
proc ::ixthal::place::measure {ncols pcols supplies inputs} {
    set pos [dict create]
    set gates [dict create]
    set rows [dict create]
    foreach {cols row} [list $ncols n $pcols p] {
        foreach c $cols {
            lassign $c k kind net f
            if {$net in $supplies} continue
            dict lappend pos $net $k
            dict set rows $net $row$kind 1
            if {$kind eq "gate"} { dict lappend gates $net,$row $k }
        }
    }
    # nets that join source/drain columns of one row only (a device row's inner nodes): they are
    # wired inside that row's half, where the cell has fewer tracks than between the halves
    set rowd 0
    foreach row {n p} {
        set ev {}
        dict for {net ks} $pos {
            if {[dict keys [dict get $rows $net]] ne [list ${row}sd]} continue
            set ks [lsort -integer -unique $ks]
            if {[llength $ks] < 2} continue
            lappend ev [list [lindex $ks 0] 1] [list [lindex $ks end] -1]
        }
        set d 0
        foreach e [lsort -index 0 -integer [lsort -index 1 -integer $ev]] {
            incr d [lindex $e 1]
            set rowd [expr {max($rowd, $d)}]
        }
    }
    set span 0
    set ev {}
    dict for {net ks} $pos {
        set ks [lsort -integer -unique $ks]
        if {[llength $ks] < 2} continue
        set a [lindex $ks 0]; set b [lindex $ks end]
        incr span [expr {$b - $a}]
        lappend ev [list $a 1] [list $b -1]
    }
    set maxd 0; set d 0
    # by column, a span's end before another's start at the same column (they only touch)
    foreach e [lsort -index 0 -integer [lsort -index 1 -integer $ev]] {
        incr d [lindex $e 1]
        set maxd [expr {max($maxd, $d)}]
    }
    set mis 0
    foreach net $inputs {
        if {![dict exists $gates $net,n] || ![dict exists $gates $net,p]} continue
        foreach k [dict get $gates $net,n] {
            set best {}
            foreach q [dict get $gates $net,p] {
                set dd [expr {abs($k - $q)}]
                if {$best eq {} || $dd < $best} { set best $dd }
            }
            incr mis $best
        }
    }
    return [list $maxd $span $mis $rowd]
}

# Ranked candidate placements. fing: the fingers dict; returns a list of dicts
# {n items p items width_cols score} best first, at most `keep`.
proc ::ixthal::place::candidates {fing supplies inputs keep} {
    set fmap [dict create]
    foreach f [concat [dict get $fing n] [dict get $fing p]] { dict set fmap [dict get $f id] $f }
    set rowopts [dict create]
    foreach row {n p} {
        set covers [RowCovers [dict get $fing $row] [T place_covers]]
        # per cover, its arrangements ranked by the row's own wiring
        set opts {}
        foreach cv $covers {
            set ranked {}
            foreach arr [arrangements $cv [T place_arrangements]] {
                set items [pack $arr 0]
                set cols [columns $items $fmap]
                lassign [measure $cols {} $supplies {}] md sp mi rd
                lappend ranked [list [expr {$md + $rd}] $sp $arr]
            }
            set ranked [lsort -index 1 -integer [lsort -index 0 -integer $ranked]]
            foreach r [lrange $ranked 0 [T place_keep_row]-1] { lappend opts [lindex $r 2] }
        }
        dict set rowopts $row $opts
    }
    set cands {}
    set seen [dict create]
    foreach na [dict get $rowopts n] {
        set ne [row_end [pack $na 0]]
        foreach pa [dict get $rowopts p] {
            set pe [row_end [pack $pa 0]]
            set diff [expr {abs($ne - $pe)}]
            # the shorter row at the left end, in the middle (an even column) or at the right end
            set mid [expr {$diff / 2 - ($diff / 2) % 2}]
            foreach off [lsort -unique -integer [list 0 $mid $diff]] {
                set nitems [pack $na [expr {$ne < $pe ? $off : 0}]]
                set pitems [pack $pa [expr {$pe < $ne ? $off : 0}]]
                set key [list $nitems $pitems]
                if {[dict exists $seen $key]} continue
                dict set seen $key 1
                set ncols [columns $nitems $fmap]
                set pcols [columns $pitems $fmap]
                lassign [measure $ncols $pcols $supplies $inputs] md sp mi rd
                set width [expr {max([row_end $nitems], [row_end $pitems])}]
                lappend cands [list $width [expr {$md + $rd}] [expr {$sp + $mi}] $nitems $pitems]
            }
        }
    }
    set cands [lsort -index 2 -integer [lsort -index 1 -integer [lsort -index 0 -integer $cands]]]
    set out {}
    foreach c [lrange $cands 0 $keep-1] {
        lassign $c width md cost nitems pitems
        lappend out [dict create n $nitems p $pitems width_cols $width score [list $md $cost]]
    }
    return $out
}

# Widen a placement by one empty device slot (two columns) in each row, near column k: at a chain
# boundary, or by splitting a chain at one of its source/drain columns (a supply first, since a
# split supply needs no wire: both halves reach the rail). Everything right of the slot moves right.
proc ::ixthal::place::widen {pl k supplies} {
    foreach row {n p} {
        set items [dict get $pl $row]
        # candidate cuts: {cost index-of-item node-position column}
        set best {}
        set ii 0
        foreach it $items {
            lassign $it s ch
            # before the chain (the row's first chain: a little dearer, it only moves everything)
            set cost [expr {abs($s - $k) + ($ii == 0)}]
            if {$best eq {} || $cost < [lindex $best 0]} { set best [list $cost $ii -1 $s] }
            # inside it, at a source/drain node
            set n [expr {([llength $ch] - 1) / 2}]
            for {set i 1} {$i < $n} {incr i} {
                set c [expr {$s + 2 * $i}]
                set node [lindex $ch [expr {2 * $i}]]
                set cost [expr {abs($c - $k) + ($node in $supplies ? 0 : [T place_split_signal])}]
                if {$cost < [lindex $best 0]} { set best [list $cost $ii $i $c] }
            }
            incr ii
        }
        set end [expr {[row_end $items] + 2}]
        if {$best eq {} || abs($end - $k) < [lindex $best 0]} { set best [list [expr {abs($end - $k)}] [llength $items] -1 $end] }
        lassign $best cost at split col
        set new {}
        set ii 0
        foreach it $items {
            lassign $it s ch
            if {$ii == $at && $split > 0} {
                lappend new [list $s [lrange $ch 0 [expr {2 * $split}]]]
                lappend new [list [expr {$s + 2 * $split + 2}] [lrange $ch [expr {2 * $split}] end]]
            } elseif {$ii >= $at && $s >= $col} {
                lappend new [list [expr {$s + 2}] $ch]
            } else {
                lappend new [list $s $ch]
            }
            incr ii
        }
        dict set pl $row [Repack $new]
    }
    dict set pl width_cols [expr {max([row_end [dict get $pl n]], [row_end [dict get $pl p]])}]
    return $pl
}

# Keep chains from overlapping after an insertion: each chain starts at least two columns after
# the previous one ends.
proc ::ixthal::place::Repack {items} {
    set out {}
    set next {}
    foreach it [lsort -integer -index 0 $items] {
        lassign $it s ch
        if {$next ne {} && $s < $next} { set s $next }
        lappend out [list $s $ch]
        set next [expr {$s + [llength $ch] - 1 + 2}]
    }
    return $out
}

# The narrowest width (in sites) any placement can have: the row needing more slots (fingers plus
# one diffusion break between its least number of chains, counted per width class), at the
# contacted pitch, plus the clearance to the ring on both sides. Returns {sites um slots}.
proc ::ixthal::place::lower_bound {fing} {
    set h [half_pitch [dict get $fing l]]
    set slots 0
    foreach row {n p} {
        set fs [dict get $fing $row]
        if {![llength $fs]} continue
        set chains 0
        foreach cls [Classes $fs] { incr chains [::ixthal::order::min_chains $cls] }
        set s [expr {[llength $fs] + $chains - 1}]
        set slots [expr {max($slots, $s)}]
    }
    set um [::ixthal::geom::snap [expr {2 * [x0] + 2 * $slots * $h}]]
    set site [T site]
    set sites [expr {int(ceil($um / $site - [::ixthal::geom::tiny]))}]
    return [list $sites $um $slots]
}
