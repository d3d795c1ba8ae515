# Tests of the synthesiser's pure-Tcl parts: the dimension-literal scan of its sources, the
# diffusion ordering, the router, geometry helpers, the gate-netlist reader and the template loader.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
foreach f {rules/rules.tcl synth/template.tcl synth/gnet.tcl synth/order.tcl synth/route.tcl synth/geom.tcl synth/plan.tcl synth/shapes.tcl} {
    source [file join $root $f]
}
::ixthal::rules::load
::ixthal::geom::init
set tmpl [::ixthal::template::load [file join $root template ixthal12t.tcl]]
set ::ixthal::plan::tmpl $tmpl
set tmpdir [file join $root build tests synth_unit]
file mkdir $tmpdir

# ---- dimension-literal scan -------------------------------------------------------------------
# The files that make geometry may hold no numeric literal but 0, 1 and 2 (indices, halves, signs):
# every dimension comes from the rule table or the template. Not scanned, with the reason:
#   synth/gnet.tcl (a text parser: list positions), synth/stamps.tcl (GDSII record offsets).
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
# also not scanned: synth/repro.tcl and synth/cellinfo.tcl (checks and a lookup; they draw nothing).
set geometry_files [lmap f {plan.tcl shapes.tcl magic_draw.tcl route.tcl order.tcl geom.tcl synth.tcl template.tcl} {file join $root synth $f}]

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
proc dev {n d s g} { dict create name $n d $d s $s g $g type nmos w 0.5 l 0.13 }
test order-1 {a series stack is one chain sharing its middle node} -body {
    ::ixthal::order::chains [list [dev M1 X n1 A] [dev M2 n1 VSS B]]
} -result {{VSS M2 n1 M1 X}}

test order-2 {TH22 NMOS splits into two chains covering all six devices once} -body {
    set g [::ixthal::gnet::read [file join $root build netlist TH22.gnet]]
    set nd [lmap d [dict get $g devices] {expr {[dict get $d type] eq "nmos" ? $d : [continue]}}]
    set ch [::ixthal::order::chains $nd]
    set used {}
    foreach c $ch { foreach {n d} [lrange $c 1 end] { lappend used $n } }
    list [llength $ch] [lsort $used]
} -result {2 {MN0 MN1 MN2 MN3 MN4 MN5}}

test order-3 {neighbours in a chain share the node between them} -body {
    set g [::ixthal::gnet::read [file join $root build netlist TH22.gnet]]
    set devmap [dict create]
    foreach d [dict get $g devices] { dict set devmap [dict get $d name] $d }
    set bad {}
    foreach c [::ixthal::order::chains [dict get $g devices]] {
        for {set i 1} {$i < [llength $c]} {incr i 2} {
            set d [dict get $devmap [lindex $c $i]]
            set ends [list [dict get $d d] [dict get $d s]]
            if {[lindex $c $i-1] ni $ends || [lindex $c $i+1] ni $ends} { lappend bad [lindex $c $i] }
        }
    }
    set bad
} -result {}

test order-4 {a chain break between two signal nets leaves an empty column} -body {
    set devmap [dict create M1 [dev M1 X VSS A] M2 [dev M2 Z VSS B]]
    lmap c [::ixthal::order::columns {{X M1 VSS} {Z M2 VSS}} $devmap {VDD VSS}] {lindex $c 0}
} -result {1 2 3 4 5 6}

test order-5 {a chain break next to a supply net needs no empty column} -body {
    set devmap [dict create M1 [dev M1 X VSS A] M2 [dev M2 VSS Z B]]
    lmap c [::ixthal::order::columns {{X M1 VSS} {VSS M2 Z}} $devmap {VDD VSS}] {lindex $c 0}
} -result {1 2 3 4 5 6}

# ---- router -----------------------------------------------------------------------------------
test route-1 {two one-node terminals are joined} -body {
    set p [::ixthal::route::new 6 6 3 10]
    ::ixthal::route::m1node p 1 2 a 1
    ::ixthal::route::m1node p 4 2 a 1
    ::ixthal::route::terminal p a {{1 2}}
    ::ixthal::route::terminal p a {{4 2}}
    ::ixthal::route::run p {a}
    expr {[llength [dict get $p routes a]] > 0}
} -result 1

test route-2 {two Via1 of different nets never sit on neighbouring columns of one row} -body {
    set p [::ixthal::route::new 8 6 3 20]
    # two-node stubs: each terminal may take its Via1 on row 2 or row 3
    foreach {k net} {2 a 3 b 5 a 6 b} {
        ::ixthal::route::m1node p $k 2 $net 1
        ::ixthal::route::m1node p $k 3 $net 1
        ::ixthal::route::terminal p $net [list [list $k 2] [list $k 3]]
    }
    ::ixthal::route::run p {a b}
    set bad {}
    dict for {v net} [dict get $p vias] {
        lassign [split $v ,] k j
        set nb "[expr {$k + 1}],$j"
        if {[dict exists $p vias $nb] && [dict get $p vias $nb] ne $net} { lappend bad $v }
    }
    set bad
} -result {}

test route-2b {one-node terminals of two nets on neighbouring columns cannot both take a Via1} -body {
    set p [::ixthal::route::new 8 5 3 5]
    foreach {k net} {2 a 3 b 5 a 6 b} {
        ::ixthal::route::m1node p $k 2 $net 1
        ::ixthal::route::terminal p $net [list [list $k 2]]
    }
    ::ixthal::route::run p {a b}
} -returnCodes error -match glob -result {*cannot be routed*}

test route-3 {a net walled in by another net's fixed nodes fails with its name} -body {
    set p [::ixthal::route::new 4 4 3 5]
    ::ixthal::route::m1node p 1 1 a 1
    ::ixthal::route::m1node p 3 1 a 1
    ::ixthal::route::terminal p a {{1 1}}
    ::ixthal::route::terminal p a {{3 1}}
    foreach {k j} {1 2 2 1 2 2 2 3 3 2 1 3 3 3} { ::ixthal::route::reserve p 2 $k $j other }
    ::ixthal::route::reserve p 2 1 1 other
    ::ixthal::route::run p {a}
} -returnCodes error -match glob -result {*net a*}

# ---- geometry ---------------------------------------------------------------------------------
test geom-1 {union area counts an overlap once} -body {
    ::ixthal::geom::union_area {{0 0 1 1} {0.5 0 1.5 1}}
} -result 1.5

test geom-2 {snap rounds to the rule table's grid} -body {
    list [::ixthal::geom::snap 0.30000000000000004] [::ixthal::geom::snap 0.4826]
} -result {0.300 0.485}

test geom-3 {groups joins touching rectangles only} -body {
    llength [::ixthal::geom::groups {{0 0 1 1} {1 0 2 1} {5 5 6 6}}]
} -result 2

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

test plan-1 {a device wider than its row is refused} -body {
    set g [dict create cell X inputs A output Z supplies {VDD VSS} devices [list \
        [dict create name M1 type nmos d Z g A s VSS w 0.9 l 0.13 b VSS network out_n]]]
    ::ixthal::plan::cell $g $tmpl {}
} -returnCodes error -match glob -result {*exceeds the template's row*}

cleanupTests
