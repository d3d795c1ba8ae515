# Unit tests of the netlist stage: threshold functions, the generator (netlist/thgen.tcl), the .gnet
# reader, the switch-level evaluator (netlist/switch.tcl) and the generated cases (netlist/gencases.tcl).
# Run: tclsh tests/unit/netlist.test   (exit status 1 when any test fails)
package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root netlist thgen.tcl]
source [file join $root netlist switch.tcl]
source [file join $root netlist gencases.tcl]
set ::env(PDK) ihp-sg13g2

set gen   [file join $root netlist thgen.tcl]
set cells [file join $root netlist cells.json]
set sizing [file join $root netlist sizing.json]
set tmp   [file join $root build netlist unit.[pid]]
file delete -force $tmp
file mkdir $tmp

proc slurp {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}
proc spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}
# Run the generator; returns {exit-status output}.
proc run_gen {args} {
    if {[catch {exec [info nameofexecutable] $::gen {*}$args 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { return [list [lindex $ec 2] $out] }
        return [list -1 $out]
    }
    return [list 0 $out]
}
# Build a gate in process, write its .gnet to a file and read it back: the tests judge the file.
proc gnet_of {name m weights {inputs {}} {output Z}} {
    if {$inputs eq {}} { set inputs [lrange {A B C D} 0 [expr {[llength $weights] - 1}]] }
    set s [::ixthal::thgen::load_sizing $::sizing default]
    set g [::ixthal::thgen::build $name $m $weights $inputs $output $s]
    set path [file join $::tmp $name.gnet]
    spit $path [::ixthal::gnet::text $g [::ixthal::thgen::gnet_comments $g default]]
    return [::ixthal::gnet::read $path]
}
proc refusal {m weights {inputs {}} {output {}}} {
    if {[catch {::ixthal::thfunc::check $m $weights $inputs $output} msg]} { return $msg }
    return accepted
}
proc field_of {msg} {
    if {[regexp {field (\w+)} $msg -> f]} { return $f }
    return "none: $msg"
}

# For each input vector: which rails X reaches through one network (with its feedback device).
# Returns the list of mismatches against the rule given as a script in terms of f, any, none, z.
proc network_mismatches {g nets z rail rule} {
    set m [dict get $g m]
    set w [dict get $g weights]
    set bad {}
    foreach v [::ixthal::thfunc::vectors [llength $w]] {
        set f [::ixthal::thfunc::eval $m $w $v]
        set any [expr {[lsearch -exact $v 1] >= 0}]
        set none [expr {!$any}]
        set want [expr $rule]
        set got [::ixthal::switch::gnet_reach $g $v $z $nets]
        set conducts [expr {$got eq [list $rail]}]
        if {$got ne {} && $got ne [list $rail]} { lappend bad [list $v z=$z reaches $got] ; continue }
        if {$conducts != $want} { lappend bad [list $v z=$z conducts $conducts wants $want] }
    }
    return $bad
}
# Whole gate: X reaches exactly the expected rail in every input state and both held output values.
proc drive_mismatches {g} {
    lassign [dict get $g supplies] vdd vss
    set bad {}
    foreach v [::ixthal::thfunc::vectors [llength [dict get $g weights]]] {
        foreach z {0 1} {
            set got [::ixthal::switch::gnet_reach $g $v $z]
            set e [::ixthal::switch::expected [dict get $g m] [dict get $g weights] $v $z]
            set want [expr {$e eq "hi" ? $vdd : $vss}]
            if {$got ne [list $want]} { lappend bad [list $v z=$z got $got want $want] }
        }
    }
    return $bad
}
proc inverter_mismatches {g} {
    set bad {}
    set devs [::ixthal::gnet::devices $g {out_p out_n}]
    foreach x {0 1} {
        set got [::ixthal::switch::reach $devs [dict create X $x] [dict get $g output] [dict get $g supplies]]
        set want [expr {$x ? "VSS" : "VDD"}]
        if {$got ne [list $want]} { lappend bad [list X=$x got $got] }
    }
    return $bad
}

# ---------------------------------------------------------------- threshold functions
test thfunc-eval-1 {TH22 truth table} -body {
    lmap v {{0 0} {0 1} {1 0} {1 1}} { ::ixthal::thfunc::eval 2 {1 1} $v }
} -result {0 0 0 1}
test thfunc-eval-2 {weighted: m=3, weights 2 1 1} -body {
    lmap v [::ixthal::thfunc::vectors 3] { ::ixthal::thfunc::eval 3 {2 1 1} $v }
} -result {0 0 0 0 0 1 1 1}
test thfunc-eval-3 {threshold reached exactly (sum = m) and one short (sum = m-1)} -body {
    list [::ixthal::thfunc::eval 4 {2 1 1 1} {1 1 1 0}] [::ixthal::thfunc::eval 4 {2 1 1 1} {1 1 0 0}]
} -result {1 0}
test thfunc-eval-4 {value count must match weights} -body {
    ::ixthal::thfunc::eval 2 {1 1} {1}
} -returnCodes error -match glob -result {*1 values for 2 weights*}
test thfunc-eval-5 {values must be 0 or 1} -body {
    ::ixthal::thfunc::eval 2 {1 1} {1 2}
} -returnCodes error -match glob -result {*not 0 or 1*}
test thfunc-name-1 {names in the paper's convention} -body {
    list [::ixthal::thfunc::name 2 {1 1}] [::ixthal::thfunc::name 3 {2 1 1 1}] \
         [::ixthal::thfunc::name 2 {2 1 1}] [::ixthal::thfunc::name 4 {1 1 1 1}] [::ixthal::thfunc::name 3 {1 2 1}]
} -result {TH22 TH34W2 TH23W2 TH44 TH33W12}

foreach {id m w form} {
    TH22   2 {1 1}     {A*B}
    TH12   1 {1 1}     {A+B}
    TH23   2 {1 1 1}   {A*(B+C)+B*C}
    TH33   3 {1 1 1}   {A*B*C}
    TH23W2 2 {2 1 1}   {A+B*C}
    TH33W2 3 {2 1 1}   {A*(B+C)}
    TH34W2 3 {2 1 1 1} {A*(B+C+D)+B*C*D}
    TH44   4 {1 1 1 1} {A*B*C*D}
    TH14   1 {1 1 1 1} {A+B+C+D}
    TH33W112 3 {1 1 2} {C*(A+B)}
} {
    test thfunc-sp-$id "series-parallel form of $id" -body {
        ::ixthal::thfunc::text [::ixthal::thfunc::sp $m $w [lrange {A B C D} 0 [expr {[llength $w]-1}]]]
    } -result $form
}
test thfunc-dual-1 {dual of TH23's form} -body {
    ::ixthal::thfunc::text [::ixthal::thfunc::dual [::ixthal::thfunc::sp 2 {1 1 1} {A B C}]]
} -result {(A+B*C)*(B+C)}

# ---------------------------------------------------------------- refusals, each naming its field
# Each limit with one case just inside (accepted) and one just past (refused). A weight above the
# threshold is not a limit: it is accepted and clamped (weight-abv; before, that row was refused).
foreach {id m w inputs output want} {
    sum-in     2 {1 1}         {}          {} accepted
    sum-out    3 {1 1}         {}          {} threshold
    weight-in  2 {2 1 1}       {}          {} accepted
    weight-abv 2 {3 1 1}       {}          {} accepted
    count-in   4 {1 1 1 1}     {}          {} accepted
    count-out  4 {1 1 1 1 1}   {}          {} inputs
    m-pos-in   1 {1 1}         {}          {} accepted
    m-zero     0 {1 1}         {}          {} threshold
    m-neg      -1 {1 1}        {}          {} threshold
    w-pos-in   1 {1 1}         {}          {} accepted
    w-zero     2 {0 2}         {}          {} weights
    w-neg      2 {2 -1}        {}          {} weights
    m-frac     2.5 {1 1 1}     {}          {} threshold
    m-float    2.0 {1 1}       {}          {} threshold
    m-exp      2e0 {1 1}       {}          {} threshold
    m-hex      0x2 {1 1}       {}          {} threshold
    m-word     two {1 1}       {}          {} threshold
    m-empty    {} {1 1}        {}          {} threshold
    w-frac     2 {1.5 1}       {}          {} weights
    w-word     2 {1 one}       {}          {} weights
    w-none     2 {}            {}          {} weights
    w-list     2 "\{1 1"       {}          {} weights
    names-more 2 {1 1}         {A B C}     {} inputs
    names-less 2 {1 1 1}       {A B}       {} inputs
    names-same 2 {1 1}         {A A}       {} inputs
    names-rsvd 2 {1 1}         {A X}       {} inputs
    names-node 2 {1 1}         {A n1}      {} inputs
    names-ok   2 {1 1}         {IN0 IN_1}  {} accepted
    out-input  2 {1 1}         {A B}       A  output
    out-rail   2 {1 1}         {A B}       VDD output
    out-ok     2 {1 1}         {A B}       Y  accepted
} {
    test refuse-$id "malformed function $id: refused naming field $want" -body {
        set r [refusal $m $w $inputs $output]
        expr {$r eq "accepted" ? "accepted" : [field_of $r]}
    } -result $want
}

# The command line: non-zero exit, the field named, nothing written.
foreach {id args field} {
    sum    {-m 3 -weights {1 1}}         threshold
    count  {-m 2 -weights {1 1 1 1 1}}   inputs
    frac   {-m 1.5 -weights {1 1}}       threshold
    wfrac  {-m 2 -weights {1 0.5 1}}     weights
    zero   {-m 2 -weights {1 0 2}}       weights
    names  {-m 2 -weights {1 1} -inputs {A B C}} inputs
} {
    test cli-refuse-$id "thgen refuses $args naming $field" -body {
        set g [file join $tmp refused-$id.gnet]
        set c [file join $tmp refused-$id.cdl]
        lassign [run_gen {*}$args -sizing $sizing -gnet $g -cdl $c] rc out
        list [expr {$rc != 0}] [field_of $out] [file exists $g] [file exists $c]
    } -result [list 1 $field 0 0]
}
test cli-refuse-nothing {no output asked for} -body {
    lassign [run_gen -m 2 -weights {1 1} -sizing $sizing] rc out
    list [expr {$rc != 0}] [string match *nothing* $out]
} -result {1 1}
test cli-refuse-both {-cell and -m together} -body {
    lassign [run_gen -cell TH22 -cells $cells -m 2 -weights {1 1} -sizing $sizing -cdl [file join $tmp both.cdl]] rc out
    list [expr {$rc != 0}] [file exists [file join $tmp both.cdl]]
} -result {1 0}
test cli-refuse-cell {unknown cell} -body {
    lassign [run_gen -cell TH99 -cells $cells -sizing $sizing -cdl [file join $tmp th99.cdl]] rc out
    list [expr {$rc != 0}] [string match {*TH99*} $out]
} -result {1 1}
test cli-refuse-fill-gnet {a fill cell has no gate netlist} -body {
    lassign [run_gen -cell FILL_1 -cells $cells -sizing $sizing -gnet [file join $tmp f.gnet]] rc out
    list [expr {$rc != 0}] [file exists [file join $tmp f.gnet]]
} -result {1 0}
test cli-missing-cells {missing cells file} -body {
    lassign [run_gen -cell TH22 -cells [file join $tmp nosuch.json] -sizing $sizing -cdl [file join $tmp x.cdl]] rc out
    list [expr {$rc != 0}] [string match {*nosuch.json*} $out]
} -result {1 1}
test cli-garbled-sizing {garbled sizing file} -body {
    spit [file join $tmp bad-sizing.json] "\{\"default\": \{\"l\": 0.13, "
    lassign [run_gen -m 2 -weights {1 1} -sizing [file join $tmp bad-sizing.json] -cdl [file join $tmp x2.cdl]] rc out
    list [expr {$rc != 0}] [string match {*bad-sizing.json*} $out] [file exists [file join $tmp x2.cdl]]
} -result {1 1 0}

# ---------------------------------------------------------------- weights above the threshold
# A weight above m is taken as m (the function is the same). Each side of the limit: w = m kept,
# w = m + 1 clamped; the weight above m in the first and in the last position.
proc devlines {path} { lsearch -all -inline -regexp [split [slurp $path] \n] {^M} }
proc subckt {path} { lsearch -inline -regexp [split [slurp $path] \n] {^\.SUBCKT} }
proc gnet_devices {path} { dict get [::ixthal::gnet::read $path] devices }
test clamp-1 {w = m kept, w = m + 1 taken as m, in the first and the last position} -body {
    list [::ixthal::thfunc::clamp 2 {2 1 1}] [::ixthal::thfunc::clamp 2 {3 1 1}] [::ixthal::thfunc::clamp 2 {1 1 2}] \
         [::ixthal::thfunc::clamp 2 {1 1 3}] [::ixthal::thfunc::clamp 3 {1 9 1 3}]
} -result {{2 1 1} {2 1 1} {1 1 2} {1 1 2} {1 3 1 3}}
test clamp-2 {clamped weights give the same truth table} -body {
    set bad {}
    foreach {m w} {2 {3 1 1} 2 {1 1 3} 1 {3 1} 3 {5 1 1 1} 3 {1 1 1 4} 2 {4 2}} {
        set c [::ixthal::thfunc::clamp $m $w]
        foreach v [::ixthal::thfunc::vectors [llength $w]] {
            if {[::ixthal::thfunc::eval $m $w $v] != [::ixthal::thfunc::eval $m $c $v]} { lappend bad [list $m $w $v] }
        }
    }
    set bad
} -result {}
test clamp-3 {clamp reads integers strictly} -body {
    ::ixthal::thfunc::clamp 2 {3 1.5}
} -returnCodes error -match glob -result {*field weights: weight 2 '1.5' is not an integer*}
foreach {id m over clamped} {
    first      2 {3 1 1}   {2 1 1}
    last       2 {1 1 3}   {1 1 2}
    four-first 3 {4 1 1 1} {3 1 1 1}
    four-last  3 {1 1 1 4} {1 1 1 3}
    m1-first   1 {2 1}     {1 1}
    m1-last    1 {1 2}     {1 1}
} {
    test clamp-cli-$id "-m $m -weights {$over}: the same .gnet devices, CDL device lines, name and function record as {$clamped}" -body {
        set d [file join $tmp clamp $id]
        lassign [run_gen -m $m -weights $over -sizing $sizing -gnet $d/over.gnet -cdl $d/over.cdl] rc1 out1
        lassign [run_gen -m $m -weights $clamped -sizing $sizing -gnet $d/clamped.gnet -cdl $d/clamped.cdl] rc2 out2
        list $rc1 $rc2 [expr {[gnet_devices $d/over.gnet] eq [gnet_devices $d/clamped.gnet]}] \
            [expr {[devlines $d/over.cdl] eq [devlines $d/clamped.cdl]}] [expr {[llength [devlines $d/over.cdl]] > 0}] \
            [expr {[subckt $d/over.cdl] eq [subckt $d/clamped.cdl]}] [dict get [::ixthal::gnet::read $d/over.gnet] weights]
    } -result [list 0 0 1 1 1 1 $clamped]
}
test clamp-cli-cell {-cell form: entries with a weight above m (first and last position) build as the clamped weights} -body {
    spit [file join $tmp clamp-cells.json] {{"cells": {
        "TXF": {"kind": "threshold", "m": 2, "weights": [3, 1, 1], "inputs": ["A", "B", "C"], "output": "Z", "sizing": "default"},
        "TXL": {"kind": "threshold", "m": 2, "weights": [1, 1, 3], "inputs": ["A", "B", "C"], "output": "Z", "sizing": "default"}}}}
    set d [file join $tmp clamp cell]
    set r {}
    foreach {c w} {TXF {2 1 1} TXL {1 1 2}} {
        lassign [run_gen -cell $c -cells [file join $tmp clamp-cells.json] -sizing $sizing -gnet $d/$c.gnet -cdl $d/$c.cdl] rc1 out1
        lassign [run_gen -m 2 -weights $w -name $c -sizing $sizing -gnet $d/$c.ref.gnet -cdl $d/$c.ref.cdl] rc2 out2
        lappend r $rc1 $rc2 [expr {[gnet_devices $d/$c.gnet] eq [gnet_devices $d/$c.ref.gnet]}] \
            [expr {[devlines $d/$c.cdl] eq [devlines $d/$c.ref.cdl]}] [dict get [::ixthal::gnet::read $d/$c.gnet] weights]
    }
    set r
} -result {0 0 1 1 {2 1 1} 0 0 1 1 {1 1 2}}
test clamp-comments {the .gnet and CDL comments name the weights as given; a gate with none clamped has no such line} -body {
    set d [file join $tmp clamp first]
    list [llength [lsearch -all -regexp [split [slurp $d/over.gnet] \n] {^# Weights as given: 3 1 1\. A weight above the threshold 2 is taken as 2}]] \
         [llength [lsearch -all -regexp [split [slurp $d/over.cdl] \n] {^\* Weights as given: 3 1 1\. A weight above the threshold 2 is taken as 2}]] \
         [llength [lsearch -all -regexp [split [slurp $d/clamped.gnet] \n] {Weights as given}]] \
         [llength [lsearch -all -regexp [split [slurp $d/clamped.cdl] \n] {Weights as given}]]
} -result {1 1 0 0}

# ---------------------------------------------------------------- static form
# Static exactly when every (clamped) weight equals m; one weight m - 1 keeps the hysteresis form.
test static-1 {static form just inside and just past, in both input orders} -body {
    lmap {m w} {2 {2 2} 2 {2 1} 2 {1 2} 2 {3 2} 2 {2 3} 2 {3 1} 2 {1 3} 1 {1 1 1 1} 3 {3 3 3 2}} { ::ixthal::thfunc::is_static $m $w }
} -result {1 0 0 1 1 0 0 1 0}
test static-TH12 {TH12: 6 devices, a NOR (go_null in series, go_data in parallel) and the output inverter} -body {
    set g [gnet_of TH12s 1 {1 1}]
    lmap d [dict get $g devices] { list [dict get $d name] [dict get $d d] [dict get $d g] [dict get $d s] [dict get $d network] }
} -result {{MP0 X A n1 go_null} {MP1 n1 B VDD go_null} {MN0 X A VSS go_data} {MN1 X B VSS go_data} {MP2 Z X VDD out_p} {MN2 Z X VSS out_n}}
test static-counts {devices: TH12 6, TH13 8, TH14 10, m 2 weights 2 2 (TC20) 6, m 1 weights 3 1 (clamped) 6; m 2 weights 2 1 and 1 2 keep the hysteresis form (10)} -body {
    lmap {id m w} {s12 1 {1 1} s13 1 {1 1 1} s14 1 {1 1 1 1} s22 2 {2 2} s31 1 {3 1} h21 2 {2 1} h12 2 {1 2}} {
        llength [dict get [gnet_of $id $m $w] devices]
    }
} -result {6 8 10 6 6 10 10}
test static-hyst-edge {m 2 weights 2 1: hold networks and the feedback pair are there} -body {
    set g [gnet_of h21b 2 {2 1}]
    lsort -unique [lmap d [dict get $g devices] { dict get $d network }]
} -result {fb_n fb_p go_data go_null hold_data hold_null out_n out_p}
test static-cli {thgen -m 2 -weights {2 2}: CDL of the static form (6 M-lines, networks go_null go_data out_p out_n), its comments say so} -body {
    lassign [run_gen -m 2 -weights {2 2} -name TC20s -sizing $sizing -gnet [file join $tmp cli TC20s.gnet] -cdl [file join $tmp cli TC20s.cdl]] rc out
    set t [split [slurp [file join $tmp cli TC20s.cdl]] \n]
    set gt [split [slurp [file join $tmp cli TC20s.gnet]] \n]
    list $rc [llength [lsearch -all -regexp $t {^M}]] [lmap l [lsearch -all -inline -regexp $t {^\* network}] {lindex $l 2}] \
        [expr {[llength [lsearch -all -regexp $t {^\* .*Static form}]] == 1}] \
        [expr {[llength [lsearch -all -regexp $gt {^# Static form}]] == 1}] [llength [lsearch -all -regexp $gt {Feedback}]]
} -result {0 6 {go_null go_data out_p out_n} 1 1 0}

# ---------------------------------------------------------------- sizing and cells files
test sizing-1 {default entry: every network's w and l as in the sizing file} -body {
    set s [::ixthal::thgen::load_sizing $sizing default]
    set raw [dict get [::json::json2dict [slurp $sizing]] default]
    set bad {}
    foreach net {go_null hold_null fb_p out_p go_data hold_data fb_n out_n} {
        if {[dict get $s $net w] != [dict get $raw w $net] || [dict get $s $net l] != [dict get $raw l]} { lappend bad $net }
    }
    set bad
} -result {}
test sizing-inv1 {default entry: the output stage has the widths and length of the kit's sg13g2_inv_1 (read from the kit's CDL)} -body {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set: the kit's CDL cannot be read" }
    set kcdl [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl]
    set lines [split [slurp $kcdl] \n]
    set i [lsearch -regexp $lines {^\.SUBCKT sg13g2_inv_1 }]
    if {$i < 0} { error "$kcdl has no sg13g2_inv_1" }
    set kit {}
    foreach l [lrange $lines $i end] {
        if {[string match .ENDS* $l]} break
        if {[regexp {^M\S+ \S+ \S+ \S+ \S+ (sg13_lv_[np]mos) .* w=(\S+) l=(\S+) } $l -> model w l]} { dict set kit $model [list $w $l] }
    }
    set s [::ixthal::thgen::load_sizing $sizing default]
    list [expr {[dict size $kit] == 2}] \
        [expr {[dict get $kit sg13_lv_nmos] eq [list [::ixthal::thgen::cdlnum [dict get $s out_n w]] [::ixthal::thgen::cdlnum [dict get $s out_n l]]]}] \
        [expr {[dict get $kit sg13_lv_pmos] eq [list [::ixthal::thgen::cdlnum [dict get $s out_p w]] [::ixthal::thgen::cdlnum [dict get $s out_p l]]]}]
} -result {1 1 1}
test sizing-2 {missing entry names it} -body {
    ::ixthal::thgen::load_sizing $sizing nosuch
} -returnCodes error -match glob -result {*no entry 'nosuch'*}
test sizing-3 {missing network width names the network} -body {
    spit [file join $tmp s3.json] {{"e": {"l": 0.13, "w": {"go_null": 1, "hold_null": 1, "fb_p": 1, "out_p": 1, "go_data": 1, "hold_data": 1, "fb_n": 1}}}}
    ::ixthal::thgen::load_sizing [file join $tmp s3.json] e
} -returnCodes error -match glob -result {*network out_n*}
test sizing-4 {zero width refused naming the field} -body {
    spit [file join $tmp s4.json] {{"e": {"l": 0.13, "w": {"go_null": 1, "hold_null": 1, "fb_p": 1, "out_p": 1, "go_data": 1, "hold_data": 0, "fb_n": 1, "out_n": 1}}}}
    ::ixthal::thgen::load_sizing [file join $tmp s4.json] e
} -returnCodes error -match glob -result {*field w of network hold_data*}
test sizing-5 {length per network} -body {
    spit [file join $tmp s5.json] {{"e": {"l": {"go_null": 0.13, "hold_null": 0.13, "fb_p": 0.15, "out_p": 0.13, "go_data": 0.13, "hold_data": 0.13, "fb_n": 0.13, "out_n": 0.13}, "w": {"go_null": 1, "hold_null": 1, "fb_p": 1, "out_p": 1, "go_data": 1, "hold_data": 1, "fb_n": 1, "out_n": 1}}}}
    set s [::ixthal::thgen::load_sizing [file join $tmp s5.json] e]
    list [dict get $s fb_p l] [dict get $s go_null l]
} -result {0.15 0.13}
test cells-1 {TH22 entry} -body {
    set c [::ixthal::thgen::load_cell $cells TH22]
    list [dict get $c kind] [dict get $c m] [dict get $c weights] [dict get $c inputs] [dict get $c output]
} -result {threshold 2 {1 1} {A B} Z}
test cells-2 {FILL_1 entry} -body {
    dict get [::ixthal::thgen::load_cell $cells FILL_1] kind
} -result fill
test cells-spec {the specification's threshold cells are in cells.json, each named by its function, inputs A.., output Z, sizing default} -body {
    set want {TH22 TH12 TH13 TH23 TH33 TH23W2 TH34W2 TH44}
    set bad {}
    foreach c $want {
        if {[catch {::ixthal::thgen::load_cell $cells $c} e]} { lappend bad "$c: $e"; continue }
        set n [llength [dict get $e weights]]
        if {[dict get $e kind] ne "threshold"} { lappend bad "$c kind" }
        if {[::ixthal::thfunc::name [dict get $e m] [dict get $e weights]] ne $c} { lappend bad "$c name" }
        if {[dict get $e inputs] ne [lrange {A B C D} 0 [expr {$n - 1}]]} { lappend bad "$c inputs" }
        if {[dict get $e output] ne "Z" || [dict get $e sizing] ne "default"} { lappend bad "$c output/sizing" }
    }
    set bad
} -result {}
test cells-build {every threshold cell of cells.json builds through thgen -cell and passes the drive check; devices per cell} -body {
    set doc [::json::json2dict [slurp $cells]]
    set r {}
    foreach c [lsort [dict keys [dict get $doc cells]]] {
        if {[dict get $doc cells $c kind] ne "threshold"} continue
        set gp [file join $tmp cells $c.gnet]
        lassign [run_gen -cell $c -cells $cells -sizing $sizing -gnet $gp -cdl [file join $tmp cells $c.cdl]] rc out
        if {$rc} { lappend r $c $out; continue }
        set g [::ixthal::gnet::read $gp]
        lappend r $c [llength [dict get $g devices]] [drive_mismatches $g]
    }
    set r
} -result {TH12 6 {} TH13 8 {} TH22 12 {} TH23 20 {} TH23S 22 {} TH23W2 16 {} TH33 16 {} TH34W2 26 {} TH44 20 {}}
test stage-TH23S {TH23S: the single-sided Schmitt stage (two series out_p, out_n, Ms schmitt_s from their midpoint to VSS, gate Z) and Mp enlarged} -body {
    set c [::ixthal::thgen::load_cell $cells TH23S]
    set g [::ixthal::thgen::build TH23S [dict get $c m] [dict get $c weights] [dict get $c inputs] [dict get $c output] \
        [::ixthal::thgen::load_sizing $sizing [dict get $c sizing]] [dict get $c stage]]
    set r {}
    foreach d [dict get $g devices] {
        if {[dict get $d network] ni {out_p out_n schmitt_s fb_p}} continue
        lappend r [list [dict get $d network] [dict get $d type] [dict get $d d] [dict get $d g] [dict get $d s] [dict get $d w]]
    }
    list [dict get $g stage] $r
} -result {schmitt {{fb_p pmos n3 Z VDD 2.24} {out_p pmos Z X n9 1.12} {out_p pmos n9 X VDD 1.12} {out_n nmos Z X VSS 0.74} {schmitt_s pmos n9 Z VSS 3.36}}}
test stage-refuse {an unknown stage is refused naming the field; a Schmitt stage with a sizing entry without schmitt_s is refused} -body {
    spit [file join $tmp st1.json] {{"cells": {"T": {"kind": "threshold", "m": 2, "weights": [1, 1], "inputs": ["A", "B"], "output": "Z", "sizing": "default", "stage": "double"}}}}
    list [catch {::ixthal::thgen::load_cell [file join $tmp st1.json] T} e1] $e1 \
         [catch {::ixthal::thgen::build T 2 {1 1} {A B} Z [::ixthal::thgen::load_sizing $sizing default] schmitt} e2] $e2
} -match glob -result {1 {*field stage 'double' is not one of inverter schmitt} 1 {thgen: output stage schmitt needs a width for network schmitt_s in the sizing entry}}
test stage-cdl {the TH23S CDL lists the schmitt_s network after out_n; the committed CDL equals the regenerated one} -body {
    lassign [run_gen -cell TH23S -cells $cells -sizing $sizing -cdl [file join $tmp cli TH23S.cdl]] rc out
    set t [slurp [file join $tmp cli TH23S.cdl]]
    list $rc [regexp {\* network out_n\nMN9 Z X VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1\n\* network schmitt_s\nMP11 n9 Z VSS VDD sg13_lv_pmos m=1 w=3.36u l=130.00n ng=1\n.ENDS} $t] \
         [expr {$t eq [slurp [file join $root cells TH23S TH23S.cdl]]}]
} -result {0 1 1}
test cells-3 {entry without a field} -body {
    spit [file join $tmp c3.json] {{"cells": {"T": {"kind": "threshold", "m": 2, "weights": [1, 1], "inputs": ["A", "B"], "sizing": "default"}}}}
    ::ixthal::thgen::load_cell [file join $tmp c3.json] T
} -returnCodes error -match glob -result {*no field 'output'*}
test cells-4 {unknown kind} -body {
    spit [file join $tmp c4.json] {{"cells": {"T": {"kind": "latch"}}}}
    ::ixthal::thgen::load_cell [file join $tmp c4.json] T
} -returnCodes error -match glob -result {*field kind 'latch'*}

# ---------------------------------------------------------------- networks, exhaustively
# The named gates of the issue and the specification, then every generated case. Functions in
# static form (every weight reaches m: TH12, TH13, TH14, TC07, TC20) get the static tests in place of
# the hold-network and count tests (which they had before the static form).
set funcs {
    TH22    2 {1 1}
    TH12    1 {1 1}
    TH23    2 {1 1 1}
    TH13    1 {1 1 1}
    TH33    3 {1 1 1}
    TH23W2  2 {2 1 1}
    TH33W2  3 {2 1 1}
    TH34W2  3 {2 1 1 1}
    TH44    4 {1 1 1 1}
    TH14    1 {1 1 1 1}
}
set fdoc [::json::json2dict [slurp [file join $root tests cases functions functions.json]]]
foreach c [dict get $fdoc functions] {
    lappend funcs [dict get $c name] [dict get $c m] [dict get $c weights]
}
test cases-count {the generated list holds 40 functions} -body {
    llength [dict get $fdoc functions]
} -result 40

foreach {id m w} $funcs {
    set g [gnet_of $id $m $w]
    test net-$id-go_data "$id: Go-to-DATA conducts X-VSS exactly when f=1" -body {
        concat [network_mismatches $g go_data 0 VSS {$f}] [network_mismatches $g go_data 1 VSS {$f}]
    } -result {}
    set static [::ixthal::thfunc::is_static $m $w]
    if {$static} {
    # static form (every weight reaches m): in place of the hold and count tests below
    test net-$id-static "$id: static form: no hold network, no feedback pair" -body {
        lmap d [dict get $g devices] { expr {[dict get $d network] in {hold_null hold_data fb_p fb_n} ? [dict get $d name] : [continue]} }
    } -result {}
    test net-$id-static_nor "$id: static form: go_data every input in parallel X-VSS, go_null every input in series X to VDD" -body {
        set nd [lmap d [dict get $g devices] { expr {[dict get $d network] eq "go_data" ? [list [dict get $d d] [dict get $d g] [dict get $d s]] : [continue]} }]
        set pd [lmap d [dict get $g devices] { expr {[dict get $d network] eq "go_null" ? [list [dict get $d d] [dict get $d g] [dict get $d s]] : [continue]} }]
        set bad {}
        foreach x $nd i [dict get $g inputs] { if {$x ne [list X $i VSS]} { lappend bad "go_data $x" } }
        set at X
        foreach x $pd i [dict get $g inputs] {
            if {[lindex $x 0] ne $at || [lindex $x 1] ne $i} { lappend bad "go_null $x" }
            set at [lindex $x 2]
        }
        if {$at ne "VDD"} { lappend bad "go_null ends at $at" }
        set bad
    } -result {}
    test net-$id-count "$id: static form: device count = 2n + 2" -body {
        expr {[llength [dict get $g devices]] == 2 * [llength $w] + 2}
    } -result 1
    } else {
    test net-$id-hold_null "$id: Hold-NULL (with Mp) conducts X-VDD exactly when f=0 and Z=0, never with Z=1" -body {
        concat [network_mismatches $g {hold_null fb_p} 0 VDD {!$f}] [network_mismatches $g {hold_null fb_p} 1 VDD {0}]
    } -result {}
    test net-$id-hold_null_alone "$id: Hold-NULL network alone (Mp shorted) conducts exactly when f=0" -body {
        # the network between X and Mp's drain: reach that node from X
        set mp [lindex [lmap d [dict get $g devices] {expr {[dict get $d network] eq "fb_p" ? [dict get $d d] : [continue]}}] 0]
        set bad {}
        foreach v [::ixthal::thfunc::vectors [llength $w]] {
            set vals [dict create]
            foreach n [dict get $g inputs] x $v { dict set vals $n $x }
            set got [::ixthal::switch::reach [::ixthal::gnet::devices $g hold_null] $vals X [list $mp]]
            if {($got ne {}) != ![::ixthal::thfunc::eval $m $w $v]} { lappend bad $v }
        }
        set bad
    } -result {}
    }
    test net-$id-go_null "$id: Go-to-NULL conducts X-VDD exactly when every input is 0" -body {
        concat [network_mismatches $g go_null 0 VDD {$none}] [network_mismatches $g go_null 1 VDD {$none}]
    } -result {}
    if {!$static} {
    test net-$id-hold_data "$id: Hold-DATA (with Mn) conducts X-VSS exactly when an input is 1 and Z=1, never with Z=0" -body {
        concat [network_mismatches $g {hold_data fb_n} 1 VSS {$any}] [network_mismatches $g {hold_data fb_n} 0 VSS {0}]
    } -result {}
    }
    test net-$id-drive "$id: whole gate, X reaches exactly the rail of the threshold gate with hysteresis" -body {
        drive_mismatches $g
    } -result {}
    test net-$id-drive_check "$id: drive_check on the device list finds no state without exactly one rail" -body {
        ::ixthal::switch::drive_check [::ixthal::gnet::devices $g] [dict get $g inputs] Z X VDD VSS
    } -result {}
    test net-$id-inverter "$id: output stage Z = not X" -body {
        inverter_mismatches $g
    } -result {}
    if {!$static} {
    test net-$id-count "$id: device count = 2n + 2 leaves(f) + 4" -body {
        set L [::ixthal::thfunc::leaves [::ixthal::thfunc::sp $m $w [dict get $g inputs]]]
        expr {[llength [dict get $g devices]] == 2 * [llength $w] + 2 * $L + 4}
    } -result 1
    }
    test net-$id-tags "$id: every device carries its network tag and the right type and bulk" -body {
        set bad {}
        foreach d [dict get $g devices] {
            set n [dict get $d network]
            set t [expr {$n in {go_null hold_null fb_p out_p} ? "pmos" : "nmos"}]
            set b [expr {$t eq "pmos" ? "VDD" : "VSS"}]
            set p [expr {$t eq "pmos" ? "MP" : "MN"}]
            if {[dict get $d type] ne $t || [dict get $d b] ne $b || ![string match $p* [dict get $d name]]} { lappend bad [dict get $d name] }
        }
        set bad
    } -result {}
}

test net-TH22-12 {TH22 has 12 devices} -body {
    llength [dict get [gnet_of TH22c 2 {1 1}] devices]
} -result 12
test net-TH23-20 {TH23 has 20 devices} -body {
    llength [dict get [gnet_of TH23c 2 {1 1 1}] devices]
} -result 20
test net-feedback-rail {feedback devices sit next to the rails, gate Z} -body {
    set g [gnet_of TH22f 2 {1 1}]
    lmap d [dict get $g devices] {
        if {[dict get $d network] ni {fb_p fb_n}} continue
        list [dict get $d network] [dict get $d g] [dict get $d s]
    }
} -result {{fb_p Z VDD} {fb_n Z VSS}}
test net-names {device and node names are fixed: TH22 device lines} -body {
    set g [gnet_of TH22n 2 {1 1}]
    lmap d [dict get $g devices] { list [dict get $d name] [dict get $d d] [dict get $d g] [dict get $d s] }
} -result {{MP0 X A n1} {MP1 n1 B VDD} {MP2 X A n2} {MP3 X B n2} {MP4 n2 Z VDD} {MN0 X A n3} {MN1 n3 B VSS} {MN2 X A n4} {MN3 X B n4} {MN4 n4 Z VSS} {MP5 Z X VDD} {MN5 Z X VSS}}

# ---------------------------------------------------------------- the checks can fail
# A Hold-NULL transistor dropped from TH22: the drive check fails in exactly the states that only
# Hold-NULL drives (one input high, Z held low) and passes in every other state.
test fault-hold_null-dropped {drive check catches a dropped Hold-NULL device, and only in its states} -body {
    set g [gnet_of TH22d 2 {1 1}]
    set devs {}
    foreach d [dict get $g devices] {
        if {[dict get $d name] eq "MP2"} continue
        lappend devs [list [dict get $d type] [dict get $d d] [dict get $d g] [dict get $d s]]
    }
    ::ixthal::switch::drive_check $devs {A B} Z X VDD VSS
} -result {{{0 1} 0 {}}}
test fault-go_data-dropped {drive check catches a dropped Go-to-DATA device} -body {
    set g [gnet_of TH22e 2 {1 1}]
    set devs [lmap d [dict get $g devices] {
        if {[dict get $d name] eq "MN1"} continue
        list [dict get $d type] [dict get $d d] [dict get $d g] [dict get $d s]
    }]
    ::ixthal::switch::drive_check $devs {A B} Z X VDD VSS
} -result {{{1 1} 0 {}}}
test fault-short {drive check catches X reaching both rails} -body {
    set g [gnet_of TH22s 2 {1 1}]
    set devs [::ixthal::gnet::devices $g]
    lappend devs {pmos X B VDD}
    ::ixthal::switch::drive_check $devs {A B} Z X VDD VSS
} -result {{{1 0} 1 {VDD VSS}}}
test fault-weight-swap {TH23W2 with its weight-2 input swapped with a unit input fails the network check} -body {
    set g [gnet_of TH23W2x 2 {1 2 1}]
    dict set g weights {2 1 1}
    expr {[llength [network_mismatches $g go_data 0 VSS {$f}]] > 0}
} -result 1

# ---------------------------------------------------------------- switch evaluator
test switch-1 {generic device list with kit model names} -body {
    set devs {{sg13_lv_nmos X A n1} {sg13_lv_nmos n1 B VSS} {sg13_lv_pmos X A VDD}}
    list [::ixthal::switch::reach $devs {A 1 B 1} X {VDD VSS}] [::ixthal::switch::reach $devs {A 0 B 1} X {VDD VSS}] \
         [::ixthal::switch::reach $devs {A 1 B 0} X {VDD VSS}]
} -result {VSS VDD {}}
test switch-2 {paths stop at a rail} -body {
    ::ixthal::switch::reach {{nmos X A VSS} {nmos VSS A Y} {pmos Y A VDD}} {A 1} X {VDD VSS}
} -result VSS
test switch-3 {a gate without a value on the path is an error, not a pass} -body {
    ::ixthal::switch::reach {{nmos X G VSS}} {A 1} X {VDD VSS}
} -returnCodes error -match glob -result {*gate node 'G'*no value*}
test switch-4 {an unknown device type is an error} -body {
    ::ixthal::switch::reach {{res X A VSS}} {A 1} X {VDD VSS}
} -returnCodes error -match glob -result {*neither nmos nor pmos*}
test switch-5 {a device off the explored path may have an unknown gate} -body {
    ::ixthal::switch::reach {{nmos X A VSS} {nmos Q G VDD}} {A 1} X {VDD VSS}
} -result VSS
test switch-6 {a short device record is an error} -body {
    ::ixthal::switch::reach {{nmos X A}} {A 1} X {VDD VSS}
} -returnCodes error -match glob -result {*not {type d g s}*}
test switch-7 {the expected rail follows the hysteresis} -body {
    lmap {v z} {{0 0} 1 {1 0} 0 {1 0} 1 {1 1} 0 {1 1} 1 {0 0} 0} { ::ixthal::switch::expected 2 {1 1} $v $z }
} -result {hi hi lo lo lo hi}

# ---------------------------------------------------------------- .gnet reader
test gnet-1 {missing file} -body {
    ::ixthal::gnet::read [file join $tmp nosuch.gnet]
} -returnCodes error -match glob -result {*cannot read*nosuch.gnet*}
test gnet-2 {a line that is not a Tcl list names the line} -body {
    ::ixthal::gnet::parse "cell T\ndevice MP0 pmos d \{X g A\n" t.gnet
} -returnCodes error -match glob -result {*t.gnet line 2*}
test gnet-3 {unknown record} -body {
    ::ixthal::gnet::parse "cell T\nwire A B\n" t.gnet
} -returnCodes error -match glob -result {*unknown record 'wire'*}
test gnet-4 {device lacking a key} -body {
    ::ixthal::gnet::parse "device MP0 pmos d X g A s n1 b VDD w 1.12 l 0.13 net go_null\n" t.gnet
} -returnCodes error -match glob -result {*unknown key 'net'*}
test gnet-5 {device type against its network} -body {
    ::ixthal::gnet::parse "device MP0 nmos d X g A s n1 b VDD w 1.12 l 0.13 network go_null\n" t.gnet
} -returnCodes error -match glob -result {*nmos but network go_null holds pmos*}
test gnet-6 {truncated file: no devices} -body {
    set t [slurp [file join $tmp TH22.gnet]]
    set t [string range $t 0 [expr {[string first "device" $t] - 1}]]
    ::ixthal::gnet::parse $t trunc.gnet
} -returnCodes error -match glob -result {*trunc.gnet has no device records*}
test gnet-7 {missing header record} -body {
    ::ixthal::gnet::parse "cell T\ndevice MP0 pmos d X g A s n1 b VDD w 1.12 l 0.13 network go_null\n" t.gnet
} -returnCodes error -match glob -result {*no 'function' record*}
test gnet-8 {round trip: text of a parsed file equals the file without comments} -body {
    set t [slurp [file join $tmp TH22.gnet]]
    set g [::ixthal::gnet::parse $t]
    set a [join [lsearch -all -inline -not -regexp [split $t \n] {^#}] \n]
    expr {[::ixthal::gnet::text $g] eq $a}
} -result 1
test gnet-9 {zero width} -body {
    ::ixthal::gnet::parse "device MP0 pmos d X g A s n1 b VDD w 0 l 0.13 network go_null\n" t.gnet
} -returnCodes error -match glob -result {*w '0' is not a positive number*}

# ---------------------------------------------------------------- CDL
test cdlnum-1 {CDL numbers in the kit's form, both sides of 1 um} -body {
    lmap v {0.74 0.13 0.995 1 1.12 1.045 2.24} { ::ixthal::thgen::cdlnum $v }
} -result {740.00n 130.00n 995.00n 1.00u 1.12u 1.045u 2.24u}

test cli-TH22 {thgen -cell TH22 writes the .gnet and the CDL} -body {
    lassign [run_gen -cell TH22 -cells $cells -sizing $sizing -gnet [file join $tmp cli TH22.gnet] -cdl [file join $tmp cli TH22.cdl]] rc out
    list $rc [file exists [file join $tmp cli TH22.gnet]] [file exists [file join $tmp cli TH22.cdl]]
} -result {0 1 1}
test cdl-TH22-ports {port order: inputs, output, VDD, VSS} -body {
    set t [slurp [file join $tmp cli TH22.cdl]]
    list [lsearch -inline -regexp [split $t \n] {^\.SUBCKT}] [lsearch -inline -regexp [split $t \n] {^\*\.PININFO}]
} -result {{.SUBCKT TH22 A B Z VDD VSS} {*.PININFO A:I B:I Z:O VDD:B VSS:B}}
test cdl-TH22-devices {12 M-lines, each in the kit's form with the sizing file's w and l} -body {
    set t [slurp [file join $tmp cli TH22.cdl]]
    set m [lsearch -all -inline -regexp [split $t \n] {^M}]
    set s [::ixthal::thgen::load_sizing $sizing default]
    set g [::ixthal::gnet::read [file join $tmp cli TH22.gnet]]
    set bad {}
    foreach line $m d [dict get $g devices] {
        set net [dict get $d network]
        set w [string map {. \\.} [::ixthal::thgen::cdlnum [dict get $s $net w]]]
        set l [string map {. \\.} [::ixthal::thgen::cdlnum [dict get $s $net l]]]
        set re [expr {[dict get $d type] eq "pmos" ? "^MP\[0-9\]+ \\S+ \\S+ \\S+ VDD sg13_lv_pmos" : "^MN\[0-9\]+ \\S+ \\S+ \\S+ VSS sg13_lv_nmos"}]
        append re " m=1 w=$w l=$l ng=1\$"
        if {![regexp $re $line]} { lappend bad $line }
    }
    list [llength $m] $bad [lindex [split [string trim $t] \n] end]
} -result {12 {} .ENDS}
test cdl-TH22-matches-gnet {CDL devices equal the .gnet devices (name d g s b)} -body {
    set g [::ixthal::gnet::read [file join $tmp cli TH22.gnet]]
    set a [lmap d [dict get $g devices] { list [dict get $d name] [dict get $d d] [dict get $d g] [dict get $d s] [dict get $d b] }]
    set b [lmap l [lsearch -all -inline -regexp [split [slurp [file join $tmp cli TH22.cdl]] \n] {^M}] { lrange $l 0 4 }]
    expr {[lsort $a] eq [lsort $b]}
} -result 1
test cdl-4in-ports {a four-input function: ports A B C D Z VDD VSS, device count} -body {
    lassign [run_gen -m 3 -weights {2 1 1 1} -sizing $sizing -cdl [file join $tmp cli TH34W2.cdl]] rc out
    set t [slurp [file join $tmp cli TH34W2.cdl]]
    list $rc [lsearch -inline -regexp [split $t \n] {^\.SUBCKT}] [llength [lsearch -all -regexp [split $t \n] {^M}]]
} -result {0 {.SUBCKT TH34W2 A B C D Z VDD VSS} 26}
test cdl-names {-inputs/-output/-name} -body {
    lassign [run_gen -m 2 -weights {1 1} -inputs {a0 b0} -output Q -name C2 -sizing $sizing -cdl [file join $tmp cli C2.cdl]] rc out
    list $rc [lsearch -inline -regexp [split [slurp [file join $tmp cli C2.cdl]] \n] {^\.SUBCKT}]
} -result {0 {.SUBCKT C2 a0 b0 Q VDD VSS}}
test cdl-FILL_1 {FILL_1: VDD VSS, no devices} -body {
    lassign [run_gen -cell FILL_1 -cells $cells -sizing $sizing -cdl [file join $tmp cli FILL_1.cdl]] rc out
    set l [lsearch -all -inline -not -regexp [split [slurp [file join $tmp cli FILL_1.cdl]] \n] {^\*|^$}]
    list $rc $l
} -result {0 {{.SUBCKT FILL_1 VDD VSS} .ENDS}}
test cli-deterministic {two runs give the same files} -body {
    run_gen -cell TH22 -cells $cells -sizing $sizing -gnet [file join $tmp cli TH22b.gnet] -cdl [file join $tmp cli TH22b.cdl]
    list [expr {[slurp [file join $tmp cli TH22.gnet]] eq [slurp [file join $tmp cli TH22b.gnet]]}] \
         [expr {[slurp [file join $tmp cli TH22.cdl]] eq [slurp [file join $tmp cli TH22b.cdl]]}]
} -result {1 1}
test committed-TH22 {committed cells/TH22/TH22.cdl equals the regenerated one} -body {
    expr {[slurp [file join $root cells TH22 TH22.cdl]] eq [slurp [file join $tmp cli TH22.cdl]]}
} -result 1
test committed-FILL_1 {committed cells/FILL_1/FILL_1.cdl equals the regenerated one} -body {
    expr {[slurp [file join $root cells FILL_1 FILL_1.cdl]] eq [slurp [file join $tmp cli FILL_1.cdl]]}
} -result 1

# A sample of the generated cases through the command line: the .gnet it writes passes the drive check.
foreach c [lrange [dict get $fdoc functions] 0 end] {
    if {[scan [dict get $c id] TC%d] % 8 != 1} continue
    set id [dict get $c id]
    test cli-case-$id "thgen command line on case $id: drive check of the written .gnet" -body {
        lassign [run_gen -m [dict get $c m] -weights [dict get $c weights] -inputs [dict get $c inputs] \
            -output [dict get $c output] -name $id -sizing $sizing -gnet [file join $tmp cli $id.gnet]] rc out
        list $rc [drive_mismatches [::ixthal::gnet::read [file join $tmp cli $id.gnet]]]
    } -result {0 {}}
}

# ---------------------------------------------------------------- generated cases
test gencases-1 {the committed list equals the regenerated one} -body {
    set out [file join $tmp functions.json]
    exec [info nameofexecutable] [file join $root netlist gencases.tcl] -out $out
    expr {[slurp $out] eq [slurp [file join $root tests cases functions functions.json]]}
} -result 1
test gencases-2 {40 distinct functions, 2-4 inputs, all accepted, every input relevant, truth matches} -body {
    set bad {}
    set seen {}
    foreach c [dict get $fdoc functions] {
        set m [dict get $c m]; set w [dict get $c weights]
        if {[catch {::ixthal::thfunc::check $m $w [dict get $c inputs] [dict get $c output]} e]} { lappend bad "[dict get $c id] $e" }
        if {[llength $w] < 2 || [llength $w] > 4} { lappend bad "[dict get $c id] n" }
        if {![::ixthal::gencases::all_relevant $m $w]} { lappend bad "[dict get $c id] irrelevant input" }
        set t [::ixthal::gencases::truth $m $w]
        if {$t ne [dict get $c truth]} { lappend bad "[dict get $c id] truth" }
        if {$t in $seen} { lappend bad "[dict get $c id] duplicate" }
        lappend seen $t
    }
    list [llength $seen] $bad
} -result {40 {}}
test gencases-3 {the form of each case evaluates to f} -body {
    set bad {}
    foreach c [dict get $fdoc functions] {
        set in [dict get $c inputs]
        set tree [::ixthal::thfunc::sp [dict get $c m] [dict get $c weights] $in]
        if {[::ixthal::thfunc::text $tree] ne [dict get $c form]} { lappend bad [dict get $c id] }
        foreach v [::ixthal::thfunc::vectors [llength $in]] {
            set vals [dict create]
            foreach n $in x $v { dict set vals $n $x }
            if {[::ixthal::thfunc::tree_eval $tree $vals] != [::ixthal::thfunc::eval [dict get $c m] [dict get $c weights] $v]} {
                lappend bad "[dict get $c id] $v"
            }
        }
    }
    set bad
} -result {}
test gencases-4 {another seed gives another list} -body {
    expr {[::ixthal::gencases::generate 40 1] ne [::ixthal::gencases::generate 40 20260402]}
} -result 1
test gencases-5 {too few attempts for the count asked stops with an error (a count limit)} -body {
    ::ixthal::gencases::generate 40 20260402 40
} -returnCodes error -match glob -result {*distinct functions after 41 attempts*}
test gencases-6 {enough attempts: the list is the same as with the default limit} -body {
    expr {[::ixthal::gencases::generate 40 20260402 100000] eq [::ixthal::gencases::generate 40 20260402]}
} -result 1

# ---------------------------------------------------------------- spec/SPEC.md and spec/unmet.tsv
# The unmet list names rows of the specification: two tab-separated fields, an ID that is a row of
# SPEC.md, each ID once. SPEC.md row IDs are unique.
test spec-ids-unique {every SPEC.md row ID appears once} -body {
    set ids [regexp -all -inline -line {^\| ([A-Z][A-Z0-9]*\.[A-Z0-9_]+) \|} [slurp [file join $root spec SPEC.md]]]
    set ids [lmap {all id} $ids {set id}]
    list [expr {[llength $ids] > 100}] [expr {[llength $ids] == [llength [lsort -unique $ids]]}]
} -result {1 1}
test spec-unmet-rows {every unmet.tsv line is ID<TAB>text with an ID from SPEC.md, each once} -body {
    set spec [slurp [file join $root spec SPEC.md]]
    set bad {}
    set seen {}
    set n 0
    foreach line [split [string trimright [slurp [file join $root spec unmet.tsv]] \n] \n] {
        incr n
        set f [split $line \t]
        if {[llength $f] != 2 || [lindex $f 1] eq {}} { lappend bad "line $n: $line"; continue }
        set id [lindex $f 0]
        if {![string match "*\n| $id |*" $spec]} { lappend bad "not in SPEC.md: $id" }
        if {$id in $seen} { lappend bad "twice: $id" }
        lappend seen $id
    }
    list [expr {$n > 0}] $bad
} -result {1 {}}
test spec-unmet-not-built-here {rows this issue builds are not in unmet.tsv} -body {
    set ids [lmap line [split [string trim [slurp [file join $root spec unmet.tsv]]] \n] {lindex [split $line \t] 0}]
    lmap id {S4.TH22 S3.FILL_1 S12.CASES40 F.GEN_GNET F.GEN_CDL F.GEN_REFUSE F.RULE_TABLE} { expr {$id in $ids ? $id : [continue]} }
} -result {}

# ---- the inverter (kind inverter) -----------------------------------------------------------------
set invcells [file join $tmp inv-cells.json]
spit $invcells {{"cells": {"INV_X1": {"kind": "inverter", "inputs": ["A"], "output": "Y", "sizing": "default"},
  "INV_TWO": {"kind": "inverter", "inputs": ["A", "B"], "output": "Y", "sizing": "default"},
  "INV_NOOUT": {"kind": "inverter", "inputs": ["A"], "sizing": "default"}}}}
test inv-gnet-1 {an inverter's gate netlist: kind record, out_p and out_n with A as gate and Y as drain, no function or internal} -body {
    lassign [run_gen -cell INV_X1 -cells $invcells -sizing $sizing -gnet [file join $tmp inv.gnet]] rc out
    set g [::ixthal::gnet::read [file join $tmp inv.gnet]]
    list $rc [dict get $g kind] [dict exists $g internal] [dict exists $g m] \
        [lmap d [dict get $g devices] {list [dict get $d type] [dict get $d d] [dict get $d g] [dict get $d s] [dict get $d w] [dict get $d network]}]
} -result {0 inverter 0 0 {{pmos Y A VDD 1.12 out_p} {nmos Y A VSS 0.74 out_n}}}
test inv-cdl-1 {an inverter's CDL: the kit inv_1's device lines (sizes), ports A Y VDD VSS} -body {
    lassign [run_gen -cell INV_X1 -cells $invcells -sizing $sizing -cdl [file join $tmp inv.cdl]] rc out
    set t [slurp [file join $tmp inv.cdl]]
    list $rc [regexp -line {^\.SUBCKT INV_X1 A Y VDD VSS$} $t] [regexp -line {^\*\.PININFO A:I Y:O VDD:B VSS:B$} $t] \
        [regexp -all -line {^M} $t] \
        [regexp -line {^MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1\.12u l=130\.00n ng=1$} $t] \
        [regexp -line {^MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740\.00n l=130\.00n ng=1$} $t]
} -result {0 1 1 2 1 1}
test inv-refuse-1 {an inverter with two inputs or no output is refused, nothing written} -body {
    set got {}
    foreach c {INV_TWO INV_NOOUT} {
        file delete [file join $tmp bad.cdl]
        lassign [run_gen -cell $c -cells $invcells -sizing $sizing -cdl [file join $tmp bad.cdl]] rc out
        lappend got $rc [file exists [file join $tmp bad.cdl]]
    }
    set got
} -result {1 0 1 0}
test inv-gnet-2 {a gate netlist with kind inverter and no internal record reads; without kind it is refused} -body {
    set t [slurp [file join $tmp inv.gnet]]
    list [catch {::ixthal::gnet::parse [string map {"kind inverter\n" ""} $t] x} e] [regexp {no 'function' record} $e] \
        [catch {::ixthal::gnet::parse [string map {"kind inverter" "kind nand"} $t] x} e2] [regexp {kind 'nand'} $e2]
} -result {1 1 1 1}

set failed $::tcltest::numTests(Failed)
file delete -force $tmp
cleanupTests
if {$failed > 0} { exit 1 }
