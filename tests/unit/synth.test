# Tests of the synthesiser's pure-Tcl parts: the dimension-literal scan of its sources, the
# diffusion ordering, the placement, the router, the shapes and the planner's own checks, the
# device-geometry reader, the gate-netlist reader and the template loader. Device geometry comes
# from generator cells kept in tests/fixtures/synth (see its README), so no Magic run is needed.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
foreach f {rules/rules.tcl synth/template.tcl synth/gnet.tcl synth/order.tcl synth/place.tcl synth/route.tcl
           synth/geom.tcl synth/devgeom.tcl synth/plan.tcl synth/shapes.tcl synth/lef.tcl} {
    source [file join $root $f]
}
::ixthal::rules::load
::ixthal::geom::init
set tmpl [::ixthal::template::load [file join $root template ixthal12t.tcl]]
set ::ixthal::plan::tmpl $tmpl
set tmpdir [file join $root build tests synth_unit]
file mkdir $tmpdir
set fixdir [file join $root tests fixtures synth]

proc readf {p} { set f [open $p]; set t [read $f]; close $f; return $t }
# geometry of the fixture devices, as the synthesiser measures it
set unit 0.005
set devgeom [dict create \
    {nmos 0.740 0.13 1} [::ixthal::devgeom::parse [readf [file join $fixdir nmos_w0.74_topc.mag]] $unit 1] \
    {pmos 1.120 0.13 1} [::ixthal::devgeom::parse [readf [file join $fixdir pmos_w1.12_botc.mag]] $unit 1]]

# ---- dimension-literal scan -------------------------------------------------------------------
# The files that make geometry may hold no numeric literal but 0, 1 and 2 (indices, halves, signs):
# every dimension comes from the rule table or the template. Not scanned, with the reason:
#   synth/gnet.tcl (a text parser: list positions), synth/stamps.tcl (GDSII record offsets),
#   synth/repro.tcl and synth/cellinfo.tcl (checks and a lookup; they draw nothing).
proc scan_literals {path} {
    set f [open $path]; set lines [split [read $f] \n]; close $f
    set hits {}
    set n 0
    foreach line $lines {
        incr n
        set t $line
        if {[regexp {^\s*#} $t]} continue
        set c [string first ";#" $t]
        if {$c >= 0} { set t [string range $t 0 $c-1] }
        foreach {m num} [regexp -all -inline {(?:^|[^\w.$:@-])(-?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?)(?![\w.])} $t] {
            if {[string is double -strict $num] && $num in {0 1 2 -1 0.0 1.0 2.0 -1.0}} continue
            lappend hits "$path:$n: $num"
        }
    }
    return [join $hits \n]
}
set geometry_files [lmap f {plan.tcl place.tcl shapes.tcl magic_draw.tcl route.tcl order.tcl geom.tcl devgeom.tcl synth.tcl template.tcl} {file join $root synth $f}]

test literals-1 {no dimension literal in the synthesiser's geometry sources} -body {
    set all {}
    foreach f $geometry_files { lappend all {*}[scan_literals $f] }
    set all
} -result {}

test literals-2 {the scan finds a planted dimension literal (decimal)} -body {
    set p [file join $tmpdir planted.tcl]
    set f [open $p w]; puts $f "set w 0.16\nset k 2 ;# 0.48 in a comment is fine"; close $f
    scan_literals $p
} -match glob -result {*:1: 0.16}

test literals-3 {the scan finds a planted integer dimension} -body {
    set p [file join $tmpdir planted2.tcl]
    set f [open $p w]; puts $f {box values 0 0 [expr {$x + 5}] 1}; close $f
    scan_literals $p
} -match glob -result {*:1: 5}

test literals-4 {names with digits are not literals} -body {
    set p [file join $tmpdir names.tcl]
    set f [open $p w]; puts $f {sg13g2::sg13_lv_nmos metal1 via1 [rule M1_b] $k1 "1,$k,$j"}; close $f
    scan_literals $p
} -result {}

# ---- ordering ---------------------------------------------------------------------------------
proc fg {id a b {g G} {dev {}}} { dict create id $id a $a b $b g $g dev [expr {$dev eq {} ? $id : $dev}] }
proc chain_ok {chain fingers} {
    # every finger joins the two nodes beside it
    set fm [dict create]
    foreach f $fingers { dict set fm [dict get $f id] $f }
    for {set i 1} {$i < [llength $chain]} {incr i 2} {
        set f [dict get $fm [lindex $chain $i]]
        set ends [list [dict get $f a] [dict get $f b]]
        if {[lsort $ends] ne [lsort [list [lindex $chain $i-1] [lindex $chain $i+1]]]} { return 0 }
    }
    return 1
}
proc cover_ok {cover fingers} {
    set used {}
    foreach c $cover {
        if {![chain_ok $c $fingers]} { return 0 }
        foreach {n f} [lrange $c 1 end] { lappend used $n }
    }
    return [expr {[lsort $used] eq [lsort [lmap f $fingers {dict get $f id}]]}]
}
# the NMOS row of TH22: go_data A-B in series, hold_data A, B in parallel with Mn, the output NMOS
set th22n [list [fg MN0 X n1 A] [fg MN1 n1 VSS B] [fg MN2 X k A] [fg MN3 X k B] [fg MN4 k VSS Z] [fg MN5 Z VSS X]]

test order-1 {a series stack is one chain sharing its middle node} -body {
    set fs [list [fg M1 X n1 A] [fg M2 n1 VSS B]]
    set c [lindex [::ixthal::order::covers $fs 4] 0]
    list [llength $c] [cover_ok $c $fs]
} -result {1 1}

test order-2 {TH22's NMOS row: two odd pairs, so two chains in every cover, each a valid trail} -body {
    set res {}
    foreach c [::ixthal::order::covers $th22n 6] { lappend res [llength $c] [cover_ok $c $th22n] }
    list [::ixthal::order::min_chains $th22n] [lsort -unique $res]
} -result {2 {1 2}}

test order-3 {several distinct covers are offered, at most the limit} -body {
    set cs [::ixthal::order::covers $th22n 3]
    list [llength $cs] [llength [lsort -unique [lmap c $cs {lsort $c}]]]
} -result {3 3}

test order-4 {a row with an Euler circuit is one chain} -body {
    set fs [list [fg a X VSS A] [fg b X VSS B]]
    list [::ixthal::order::min_chains $fs] [llength [lindex [::ixthal::order::covers $fs 2] 0]]
} -result {1 1}

test order-5 {two unconnected parts give two chains} -body {
    set fs [list [fg a X VSS A] [fg b Z Y B]]
    ::ixthal::order::min_chains $fs
} -result 2

test order-6 {fingers of one device stay neighbours where the graph allows} -body {
    set fs [list [fg M1/1 Z VSS X M1] [fg M1/2 Z VSS X M1] [fg M2 X VSS A]]
    set ok 1
    foreach c [::ixthal::order::covers $fs 6] {
        foreach ch $c {
            set ids [lmap {n f} [lrange $ch 1 end] {set f}]
            set i [lsearch $ids M1/1]; set j [lsearch $ids M1/2]
            if {$i >= 0 && $j >= 0 && abs($i - $j) != 1} { set ok 0 }
        }
    }
    set ok
} -result 1

# ---- placement --------------------------------------------------------------------------------
proc gdev {name type d g s w {l 0.13}} {
    dict create name $name type $type d $d g $g s $s b [expr {$type eq "nmos" ? "VSS" : "VDD"}] w $w l $l network x
}
test place-1 {a device no wider than its row is one finger} -body {
    set f [::ixthal::place::fingers [dict create devices [list [gdev M1 nmos Z A VSS [dict get $tmpl wn_max]]]]]
    lmap x [dict get $f n] {list [dict get $x nf] [dict get $x w]}
} -result {{1 0.740}}

test place-2 {a device just wider than its row takes two fingers of half its width} -body {
    set f [::ixthal::place::fingers [dict create devices [list [gdev M1 nmos Z A VSS 0.75]]]]
    lmap x [dict get $f n] {list [dict get $x id] [dict get $x nf] [dict get $x w]}
} -result {{M1/1 2 0.375} {M1/2 2 0.375}}

test place-3 {a PMOS just wider than its row takes two fingers on the grid} -body {
    # 1.49 um (298 grid steps) is wider than the PMOS row: two fingers of 0.745 um
    set f [::ixthal::place::fingers [dict create devices [list [gdev M1 pmos Z A VDD 1.49]]]]
    lsort -unique [lmap x [dict get $f p] {list [dict get $x nf] [dict get $x w]}]
} -result {{2 0.745}}

test place-3b {the finger count grows until the finger width lies on the grid} -body {
    # 1.545 um = 309 steps: 2 fingers do not divide it, 3 do (0.515 um)
    set f [::ixthal::place::fingers [dict create devices [list [gdev M1 pmos Z A VDD 1.545]]]]
    lsort -unique [lmap x [dict get $f p] {list [dict get $x nf] [dict get $x w]}]
} -result {{3 0.515}}

test place-4 {a width that only very thin fingers divide is refused} -body {
    # 1.495 um = 299 steps = 13 x 23: fingers of 0.115 um, below Act.a
    ::ixthal::place::fingers [dict create devices [list [gdev M1 pmos Z A VDD 1.495]]]
} -returnCodes error -match glob -result {*M1*Act_a*}

test place-5 {devices of two gate lengths in one cell are refused} -body {
    ::ixthal::place::fingers [dict create devices [list [gdev M1 nmos Z A VSS 0.74] [gdev M2 nmos Z B VSS 0.74 0.15]]]
} -returnCodes error -match glob -result {*gate lengths 0.13, 0.15*}

test place-6 {neighbours in a chain are equally wide: a row of two widths splits into chains per width} -body {
    set fs [list [dict create id a a X b VSS w 0.5 dev a] [dict create id b a VSS b Z w 0.74 dev b]]
    set cs [::ixthal::place::RowCovers $fs 4]
    llength [lindex $cs 0]
} -result 2

test place-7 {lower bound of TH22 (all NMOS one width): seven device slots, ten sites} -body {
    set devs {}
    foreach {n d s g} {MN0 X n1 A MN1 n1 VSS B MN2 X k A MN3 X k B MN4 k VSS Z MN5 Z VSS X} { lappend devs [gdev $n nmos $d $g $s 0.74] }
    foreach {n d s g} {MP0 X p1 A MP1 p1 VDD B MP2 X h A MP3 X h B MP4 h VDD Z MP5 Z VDD X} { lappend devs [gdev $n pmos $d $g $s 1.12] }
    ::ixthal::place::lower_bound [::ixthal::place::fingers [dict create devices $devs]]
} -result {10 4.590 7}

test place-8 {widening splits a chain at a supply node next to the asked column and moves the rest} -body {
    set pl [dict create n [list [list 0 {X a VSS b X c Z}]] p [list [list 0 {X d VDD}]] width_cols 6]
    set w [::ixthal::place::widen $pl 2 {VDD VSS}]
    list [dict get $w n] [dict get $w width_cols]
} -result {{{0 {X a VSS}} {4 {VSS b X c Z}}} 8}

test place-9 {widening next to a signal node prefers a supply two columns away} -body {
    set pl [dict create n [list [list 0 {X a n1 b VSS c Z}]] p [list [list 0 {X d VDD}]] width_cols 6]
    dict get [::ixthal::place::widen $pl 2 {VDD VSS}] n
} -result {{0 {X a n1 b VSS}} {6 {VSS c Z}}}

test place-10 {measure: the most nets over one column and the sum of spans, both orders of input} -body {
    set a [::ixthal::place::measure {{0 sd X {}} {1 gate A f} {2 sd Y {}} {3 gate A g} {4 sd X {}}} {} {VDD VSS} {}]
    set b [::ixthal::place::measure {{0 sd X {}} {1 gate A f} {2 sd Y {}} {3 gate A g} {4 sd X {}}} {} {VDD VSS} {}]
    set c [::ixthal::place::measure {{4 sd X {}} {3 gate A g} {2 sd Y {}} {1 gate A f} {0 sd X {}}} {} {VDD VSS} {}]
    list $a [expr {$a eq $c}]
} -result {{2 6 0 1} 1}

test place-11 {row density: nets of one row's source/drain columns only, both orders} -body {
    # n1 spans 0..4, n2 spans 2..6 in the NMOS row: two over column 3; A is a gate net (not counted)
    set cols {{0 sd n1 {}} {1 gate A f} {2 sd n2 {}} {3 gate A g} {4 sd n1 {}} {5 gate B h} {6 sd n2 {}}}
    set a [lindex [::ixthal::place::measure $cols {} {VDD VSS} {}] 3]
    set b [lindex [::ixthal::place::measure [lreverse $cols] {} {VDD VSS} {}] 3]
    set c [lindex [::ixthal::place::measure {} $cols {VDD VSS} {}] 3]
    list $a $b $c
} -result {2 2 2}

# ---- router -----------------------------------------------------------------------------------
# A small grid: 8 columns 0.51 apart (with pin columns at 0.48 steps mixed in), 4 rows.
proc small_grid {fixed} {
    set xs {}
    for {set i 1} {$i <= 8} {incr i} { lappend xs [::ixthal::geom::snap [expr {$i * 0.51}]] }
    set ys {0.420 0.840 1.260 1.680}
    set prm [dict create W 5.0 H 5.04 m1_w 0.16 m2_w 0.2 m1_pad_x 0.29 m1_pad_y 0.21 m2_pad_x 0.29 m2_pad_y 0.2 \
        m1_sep 0.47 m2_sep 0.5 v1_sep 0.41 sp1 0.18 sp2 0.21 m1_edge 0.09 m2_edge 0.105 \
        cost_m1_h 1.0 cost_m1_v 1.5 cost_m2_h 2.0 cost_m2_v 1.0 cost_via 0.8]
    ::ixthal::route::build $xs $ys $fixed $prm
    return $xs
}
test route-1 {two terminals of one net are joined} -body {
    small_grid {}
    set a [::ixthal::route::node 1 0 1]; set b [::ixthal::route::node 1 5 1]
    set r [::ixthal::route::run [list [list a [list [list $a] [list $b]] {}]] 10 0.5 1.6]
    list [dict get $r ok] [expr {$a in [dict get $r routes a nodes] && $b in [dict get $r routes a nodes]}]
} -result {1 1}

test route-2 {two crossing nets end with no node of one net in conflict with a node of the other} -body {
    small_grid {}
    set nets [list \
        [list a [list [list [::ixthal::route::node 1 0 1]] [list [::ixthal::route::node 1 7 1]]] {}] \
        [list b [list [list [::ixthal::route::node 1 3 0]] [list [::ixthal::route::node 1 3 3]]] {}]]
    set r [::ixthal::route::run $nets 30 0.5 1.6]
    set bad 0
    foreach na [dict get $r routes a nodes] {
        foreach nb [dict get $r routes b nodes] {
            if {$na == $nb || $nb in $::ixthal::route::conf($na)} { incr bad }
        }
    }
    list [dict get $r ok] $bad
} -result {1 0}

test route-3 {a net walled in by another net's fixed Metal1 and the cell edge cannot be routed} -body {
    # terminal of a at column 0 row 0; everything around it is near fixed Metal1 of net o
    set xs [small_grid [list {1 o 0.70 0.0 0.80 2.0} {1 o 0.0 0.60 0.80 0.70}]]
    set r [::ixthal::route::run [list [list a [list [list [::ixthal::route::node 1 0 0]] [list [::ixthal::route::node 1 5 0]]] {}]] 5 0.5 1.6]
    list [dict get $r ok] [string match {*net a cannot be routed*} [dict get $r why]]
} -result {0 1}

test route-4 {a node whose wire comes one grid step closer than M1.b to another net's Metal1 is kept for that net; one at M1.b is free} -body {
    # column 1 (x 1.02), row 0 (y 0.42): its wire spans x 0.94 .. 1.10, y 0.34 .. 0.50
    small_grid [list {1 o 1.28 0.3 1.5 0.5}]
    set at [set ::ixthal::route::allowW([::ixthal::route::node 1 1 0])]
    small_grid [list {1 o 1.275 0.3 1.5 0.5}]
    set past [set ::ixthal::route::allowW([::ixthal::route::node 1 1 0])]
    list $at $past
} -result {{} o}

test route-5 {conflict: nodes of one row closer than a pad plus the spacing, and only those} -body {
    small_grid {}
    set n0 [::ixthal::route::node 1 0 1]
    # columns are 0.51 apart, above the 0.47 separation: no conflict
    llength $::ixthal::route::conf($n0)
} -result 0

test route-6 {a pin spot is a Metal2 node on a pin track (x a multiple of the site) that the net reaches} -body {
    set xs {0.480 0.510 0.960 1.020}
    set prm [dict create W 2.0 H 5.04 m1_w 0.16 m2_w 0.2 m1_pad_x 0.29 m1_pad_y 0.21 m2_pad_x 0.29 m2_pad_y 0.2 \
        m1_sep 0.47 m2_sep 0.5 v1_sep 0.41 sp1 0.18 sp2 0.21 m1_edge 0.09 m2_edge 0.105 \
        cost_m1_h 1.0 cost_m1_v 1.5 cost_m2_h 2.0 cost_m2_v 1.0 cost_via 0.8]
    ::ixthal::route::build $xs {0.420 0.840} {} $prm
    set pins [::ixthal::route::pin_candidates a 0.48]
    set r [::ixthal::route::run [list [list a [list [list [::ixthal::route::node 1 1 0]] [list [::ixthal::route::node 1 3 0]]] $pins]] 10 0.5 1.6]
    set pin [dict get $r routes a pin]
    lassign [::ixthal::route::where $pin] l x y
    list [lsort -unique [lmap p $pins {lrange [::ixthal::route::where $p] 0 1}]] $l [expr {$pin in [dict get $r routes a nodes]}]
} -result {{{2 0.480} {2 0.960}} 2 1}

test route-7 {nopad takes the Via1 away from a node} -body {
    small_grid {}
    set n [::ixthal::route::node 1 2 1]
    set up $::ixthal::route::above($n)
    set before [expr {$up in [dict keys $::ixthal::route::adj($n)]}]
    ::ixthal::route::nopad $n
    list $before [expr {$up in [dict keys $::ixthal::route::adj($n)]}]
} -result {1 0}

test route-8 {two Via1 of one net closer than V1.b plus a cut are contested; at that distance they are not} -body {
    set xs {0.510 0.765 0.920}
    set prm [dict create W 2.0 H 5.04 m1_w 0.16 m2_w 0.2 m1_pad_x 0.29 m1_pad_y 0.21 m2_pad_x 0.29 m2_pad_y 0.2 \
        m1_sep 0.47 m2_sep 0.5 v1_sep 0.41 sp1 0.18 sp2 0.21 m1_edge 0.09 m2_edge 0.105 \
        cost_m1_h 1.0 cost_m1_v 1.5 cost_m2_h 2.0 cost_m2_v 1.0 cost_via 0.8]
    ::ixthal::route::build $xs {0.420 0.840} {} $prm
    # vias of net a at columns 0 and 1 (0.255 apart), then at 0 and 2 (0.41 apart)
    ::ixthal::route::ViaOccupy [::ixthal::route::node 1 0 0] a
    ::ixthal::route::ViaOccupy [::ixthal::route::node 1 1 0] a
    set near [llength [::ixthal::route::Overused]]
    ::ixthal::route::ViaRelease [::ixthal::route::node 1 1 0] a
    ::ixthal::route::ViaOccupy [::ixthal::route::node 1 2 0] a
    list $near [llength [::ixthal::route::Overused]]
} -result {2 0}

test route-9 {askew: rectangles that share area with a corner of one inside the other; not when one spans the other} -body {
    list [::ixthal::route::Askew {0 0 1 1} {0.9 0.9 2 2}] [::ixthal::route::Askew {0 0 1 1} {0.2 0.9 0.8 2}] \
         [::ixthal::route::Askew {0 0 1 1} {1 1 2 2}] [::ixthal::route::Askew {0.9 0.9 2 2} {0 0 1 1}]
} -result {1 0 0 1}

# ---- LEF --------------------------------------------------------------------------------------
test lef-1 {a signal pin keeps its Metal1; its Metal2 moves to OBS; the rails and every END stay} -body {
    set p [file join $tmpdir cell.lef]
    set f [open $p w]
    puts $f "MACRO X\n  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER Metal1 ;\n        RECT 0 0 1 1 ;\n      LAYER Metal2 ;\n        RECT 0 0 2 1 ;\n      LAYER GatPoly ;\n        RECT 0 0 1 1 ;\n    END\n  END A\n  PIN VDD\n    USE POWER ;\n    PORT\n      LAYER Metal1 ;\n        RECT 0 4 2 5 ;\n    END\n  END VDD\n  OBS\n      LAYER Metal1 ;\n        RECT 1.5 0 2 1 ;\n  END\nEND X\nEND LIBRARY"
    close $f
    ::ixthal::lef::metal_only $p {Metal1 Metal2} {}
    set t [readf $p]
    list [regexp {PIN A.*LAYER Metal2.*END A} $t] [regexp {OBS\s+LAYER Metal2 ;\s+RECT 0 0 2 1 ;} $t] \
         [regexp {GatPoly} $t] [regexp -all {\n\s*END\s*\n} $t] [regexp {PIN VDD.*RECT 0 4 2 5 ;.*END VDD} $t]
} -result {0 1 0 3 1}

test lef-2 {a cell without an OBS section gets one for its pins' Metal2} -body {
    set p [file join $tmpdir cell2.lef]
    set f [open $p w]
    puts $f "MACRO Y\n  PIN A\n    USE SIGNAL ;\n    PORT\n      LAYER Metal2 ;\n        RECT 0 0 2 1 ;\n      LAYER Metal1 ;\n        RECT 0 0 1 1 ;\n    END\n  END A\nEND Y\nEND LIBRARY"
    close $f
    ::ixthal::lef::metal_only $p {Metal1 Metal2} {}
    regexp {END A\s+OBS\s+LAYER Metal2 ;\s+RECT 0 0 2 1 ;\s+END\s+END Y} [readf $p]
} -result 1

test lef-3 {a pin's Metal2 inside its zone (around its labelled spot) stays in the pin; the rest goes to OBS} -body {
    set p [file join $tmpdir cell3.lef]
    set f [open $p w]
    puts $f "MACRO Y\n  PIN A\n    USE SIGNAL ;\n    PORT\n      LAYER Metal1 ;\n        RECT 0 0 1 1 ;\n      LAYER Metal2 ;\n        RECT 0.2 0.4 0.6 0.6 ;\n        RECT 3 0.4 4 0.6 ;\n    END\n  END A\nEND Y\nEND LIBRARY"
    close $f
    ::ixthal::lef::metal_only $p {Metal1 Metal2} {A {{0 0.3 1 0.7}}}
    set t [readf $p]
    list [regexp {PIN A.*LAYER Metal2 ;\s+RECT 0.2 0.4 0.6 0.6 ;.*END A} $t] [regexp {OBS\s+LAYER Metal2 ;\s+RECT 3 0.4 4 0.6 ;} $t] [regexp {PIN A[^O]*RECT 3 0.4} $t]
} -result {1 1 0}

# ---- shapes and the planner's own checks ------------------------------------------------------
test check-1 {Metal1 of two nets at the spacing passes, one grid step closer fails} -body {
    set ok [::ixthal::shapes::check {{1 a 0 0 0.4 0.4} {1 b 0.58 0 1.0 0.4}}]
    set bad [::ixthal::shapes::check {{1 a 0 0 0.4 0.4} {1 b 0.575 0 1.0 0.4}}]
    list [llength $ok] [lindex $bad 0 0]
} -result {0 spacing}

test check-2 {Metal2 spacing: 0.21 passes, 0.205 fails; either order of the shapes} -body {
    set r {}
    foreach pair [list {{2 a 0 0 0.4 0.4} {2 b 0.61 0 1.0 0.4}} {{2 b 0.61 0 1.0 0.4} {2 a 0 0 0.4 0.4}} \
                       {{2 a 0 0 0.4 0.4} {2 b 0.605 0 1.0 0.4}} {{2 b 0.605 0 1.0 0.4} {2 a 0 0 0.4 0.4}}] {
        lappend r [llength $pair] [llength [::ixthal::shapes::check $pair]]
    }
    set r
} -result {2 0 2 0 2 1 2 1}

test check-3 {minimum area: a Metal1 group at M1.d passes, one just below fails} -body {
    # 0.3 x 0.3 = 0.09 (M1.d); 0.3 x 0.295 = 0.0885
    list [llength [::ixthal::shapes::check {{1 a 0 0 0.3 0.3}}]] [lindex [::ixthal::shapes::check {{1 a 0 0 0.3 0.295}}] 0 0]
} -result {0 area}

test check-4 {minimum area is per connected group, not per net} -body {
    set p [::ixthal::shapes::check {{1 a 0 0 0.3 0.3} {1 a 2 0 2.2 0.2}}]
    list [llength $p] [lindex $p 0 0]
} -result {1 area}

test bridge-1 {a same-net gap below the spacing is bridged; a gap at the spacing is left} -body {
    set b [::ixthal::shapes::bridges {{1 a 0 0 0.3 0.3} {1 a 0.4 0 0.7 0.3}}]
    set n [::ixthal::shapes::bridges {{1 a 0 0 0.3 0.3} {1 a 0.48 0 0.78 0.3}}]
    list $b $n
} -result {{{1 a 0.300 0.000 0.400 0.300}} {}}

test bridge-2 {a gap already covered by a third shape of the net is no gap} -body {
    ::ixthal::shapes::bridges {{1 a 0 0 0.3 0.3} {1 a 0.4 0 0.7 0.3} {1 a 0.2 0.05 0.5 0.25} {1 a 0.2 0 0.5 0.3}}
} -result {}

test bridge-3 {shapes of different nets are never bridged} -body {
    ::ixthal::shapes::bridges {{1 a 0 0 0.3 0.3} {1 b 0.4 0 0.7 0.3}}
} -result {}

test ring-1 {a cell no wider than twice LU.d has Cont at its corners only} -body {
    ::ixthal::shapes::ring_contacts [dict get $tmpl ring_cnt_gap_max] {}
} -result {0.000 12.000}

test ring-2 {a cell just wider gets one more Cont, on the site grid, keeping every gap within the limit} -body {
    set xs [::ixthal::shapes::ring_contacts 12.48 {}]
    set gaps {}
    for {set i 1} {$i < [llength $xs]} {incr i} { lappend gaps [expr {[lindex $xs $i] - [lindex $xs $i-1] <= 12.0}] }
    list [llength $xs] [lsort -unique $gaps]
} -result {3 1}

test ring-3 {a Cont that finds no place outside the avoided ranges stops with an error} -body {
    ::ixthal::shapes::ring_contacts 12.48 {{0 12.48}}
} -returnCodes error -match glob -result {*no place for a ring contact*}

# ---- device geometry --------------------------------------------------------------------------
test devgeom-1 {the NMOS fixture: contacts and gate on the device pitch, gate Metal1 above the Activ} -body {
    set g [dict get $devgeom {nmos 0.740 0.13 1}]
    set act [dict get $g act]
    list [lmap x [dict get $g sdx] {::ixthal::geom::snap $x}] [lmap x [dict get $g gx] {::ixthal::geom::snap $x}] \
         [::ixthal::geom::snap [expr {[lindex $act 3] - [lindex $act 1]}]] \
         [expr {[lindex [dict get $g gate_m1] 0 1] > [lindex $act 3]}]
} -result {{-0.255 0.255} 0.000 0.740 1}

test devgeom-2 {two fingers: three source/drain contacts and two gates} -body {
    set g [::ixthal::devgeom::parse [readf [file join $fixdir nmos_w0.5_nf2_topc.mag]] $unit 2]
    list [llength [dict get $g sdx]] [llength [dict get $g gx]] [llength [dict get $g gate_m1]]
} -result {3 2 2}

test devgeom-3 {a cell with fewer contacts than its finger count says is refused} -body {
    ::ixthal::devgeom::parse [readf [file join $fixdir nmos_w0.74_topc.mag]] $unit 2
} -returnCodes error -match glob -result {*expected 3 source/drain contacts*}

# ---- planner ----------------------------------------------------------------------------------
test plan-1 {terminal rows: NMOS source/drain on row 2, gates on row 4; PMOS source/drain rows 9 and 10, gates row 7} -body {
    list [::ixthal::plan::sd_rows n] [::ixthal::plan::gate_row n] [::ixthal::plan::sd_rows p] [::ixthal::plan::gate_row p]
} -result {2 4 {9 10} 7}

test plan-2 {a PMOS gate's Metal1 (strap to its row) reaches M1.d by itself} -body {
    set top [expr {[dict get $tmpl pgate_y] + [::ixthal::rules::get Cnt_a] / 2.0}]
    set bot [expr {[dict get $tmpl pgate_row] * [dict get $tmpl track] - [dict get $tmpl m1_pad_y] / 2.0}]
    expr {($top - $bot) * [dict get $tmpl gate_strap_w] >= [::ixthal::rules::get M1_d] - [::ixthal::geom::tiny]}
} -result 1

# An inverter: one NMOS, one PMOS (the output stage alone) with its ports.
set inv [dict create cell INVT inputs A output Z supplies {VDD VSS} devices [list \
    [gdev MP0 pmos Z A VDD 1.12] [gdev MN0 nmos Z A VSS 0.74]]]

test plan-3 {an inverter is planned, at its lower bound, with each pin on a track crossing} -body {
    set p [::ixthal::plan::cell $inv $tmpl $devgeom]
    set ontrack 1
    dict for {net xy} [dict get $p pins] {
        lassign $xy x y
        foreach {v step} [list $x [dict get $tmpl site] $y [dict get $tmpl track]] {
            if {abs($v / $step - round($v / $step)) > 1e-6} { set ontrack 0 }
        }
    }
    list [dict get $p K] [lindex [dict get $p lower_bound] 0] [lsort [dict keys [dict get $p pins]]] $ontrack
} -result {4 4 {A Z} 1}

test plan-4 {the inverter's planned Metal1 and Metal2 pass the planner's own checks} -body {
    set p [::ixthal::plan::cell $inv $tmpl $devgeom]
    list [dict get $p ok] [::ixthal::shapes::check [dict get $p wires]]
} -result {1 {}}

# A single-sided Schmitt stage alone (netlist/thgen.tcl stage schmitt): two series PMOS, one NMOS, and
# Ms, a PMOS whose source is on VSS: a supply terminal in the PMOS row, routed to the VSS rail.
set sst [dict create cell SST inputs A output Z supplies {VDD VSS} devices [list \
    [gdev MP0 pmos Z A s 1.12] [gdev MP1 pmos s A VDD 1.12] [gdev MN0 nmos Z A VSS 0.74] [gdev MP2 pmos s Z VSS 1.12]]]
test plan-6 {a PMOS with a terminal on VSS is routed to the VSS rail's row (the Schmitt stage's Ms); own-row supplies are not routed} -body {
    set p [::ixthal::plan::cell $sst $tmpl $devgeom]
    set vss 0; set vdd 0
    foreach w [dict get $p wires] {
        if {[lindex $w 0] == 2 && [lindex $w 1] eq "VSS"} { incr vss }
        if {[lindex $w 0] == 2 && [lindex $w 1] eq "VDD"} { incr vdd }
    }
    set q [::ixthal::plan::cell $inv $tmpl $devgeom]
    set ivss 0
    foreach w [dict get $q wires] { if {[lindex $w 1] eq "VSS" && [lindex $w 0] == 2} { incr ivss } }
    list [dict get $p ok] [::ixthal::shapes::check [dict get $p wires]] [expr {$vss > 0}] $vdd $ivss
} -result {1 {} 1 0 0}

test plan-7 {own row: a VSS shape in the lower half, a VDD shape in the upper half; either one crossing the middle is not} -body {
    list [::ixthal::plan::OwnRow VSS {{0 0 1 2}} VDD 5.04] [::ixthal::plan::OwnRow VSS {{0 3 1 4}} VDD 5.04] \
         [::ixthal::plan::OwnRow VDD {{0 3 1 5.04}} VDD 5.04] [::ixthal::plan::OwnRow VDD {{0 2 1 5.04}} VDD 5.04] \
         [::ixthal::plan::OwnRow VSS {{0 0 1 2} {0 2 1 2.6}} VDD 5.04]
} -result {1 0 1 0 0}

test plan-5 {a variant the planner has no geometry for stops it with the variant named} -body {
    ::ixthal::plan::cell $inv $tmpl [dict create {nmos 0.740 0.13 1} [dict get $devgeom {nmos 0.740 0.13 1}]]
} -returnCodes error -match glob -result {*no measured geometry for device variant pmos*}

# ---- inputs -----------------------------------------------------------------------------------
test gnet-1 {an unknown record stops the reader with the line number} -body {
    set p [file join $tmpdir bad.gnet]
    set f [open $p w]; puts $f "cell X\nbogus 1"; close $f
    ::ixthal::gnet::read $p
} -returnCodes error -match glob -result {*line 2: unknown record 'bogus'*}

test gnet-2 {a device without a width stops the reader} -body {
    set p [file join $tmpdir bad2.gnet]
    set f [open $p w]; puts $f "cell X\ninputs A\noutput Z\nsupplies VDD VSS\ndevice M1 nmos d Z g A s VSS b VSS l 0.13 network out_n"; close $f
    ::ixthal::gnet::read $p
} -returnCodes error -match glob -result {*lacks 'w'*}

test gnet-3 {a missing gate netlist stops the reader} -body {
    ::ixthal::gnet::read [file join $tmpdir none.gnet]
} -returnCodes error -match glob -result {*cannot read*}

test template-1 {a template that asks for an unknown rule stops with the rule's name} -body {
    set p [file join $tmpdir t.tcl]
    set f [open $p w]; puts $f {set name x; set w [rule M1_nokit]}; close $f
    ::ixthal::template::load $p
} -returnCodes error -match glob -result {*unknown rule 'M1_nokit'*}

test template-2 {a template without a required value is refused} -body {
    set p [file join $tmpdir t2.tcl]
    set f [open $p w]; puts $f {set name x}; close $f
    ::ixthal::template::load $p
} -returnCodes error -match glob -result {*does not set*}

test template-3 {the template's rows and rails: cell height 12 tracks, site and track as the kit's tech LEF pitches} -body {
    list [dict get $tmpl tracks] [::ixthal::geom::snap [dict get $tmpl height]] [dict get $tmpl site] [dict get $tmpl track]
} -result {12 5.040 0.48 0.42}

test template-4 {the widest NMOS and PMOS of one finger take the kit's sg13g2_inv_1 devices (0.74, 1.12)} -body {
    list [expr {[dict get $tmpl wn_max] >= 0.74}] [expr {[dict get $tmpl wp_max] >= 1.12}]
} -result {1 1}

cleanupTests
