# Tests of the Verilog writer (views/verilog.tcl) and the Verilog gate (signoff/behav_verilog.tcl),
# with the hysteresis model (TH22) and the combinational model of static cells (TH12 and others).
# Run: tclsh tests/unit/verilog.test
# Inputs: tests/cases/behaviour/standin_tt.lib (a stand-in Liberty with invented numbers whose table
# point (1,1) differs from its neighbours and between arcs and between rise and fall), and files the
# tests write under build/tests/verilog/. Icarus runs take well under a second each.
package require tcltest
namespace import ::tcltest::*

set ROOT [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set CASES [file join $ROOT tests cases behaviour]
set TMP [file join $ROOT build tests verilog]
file delete -force $TMP
file mkdir $TMP
set TCLSH [info nameofexecutable]
set LIB [file join $CASES standin_tt.lib]

source [file join $ROOT signoff behav_verilog.tcl]

proc wfile {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}
proc rfile {path} { set f [open $path]; set t [read $f]; close $f; return $t }

proc run {script args} {
    global TCLSH ROOT
    set envmods {}
    if {[lindex $args 0] eq "-env"} { set envmods [lindex $args 1]; set args [lrange $args 2 end] }
    set saved {}
    foreach {k v} $envmods {
        lappend saved $k [expr {[info exists ::env($k)] ? [list 1 $::env($k)] : [list 0 {}]}]
        set ::env($k) $v
    }
    set rc [catch {exec $TCLSH [file join $ROOT {*}[split $script /]] {*}$args 2>@1} out opts]
    foreach {k was} $saved {
        if {[lindex $was 0]} { set ::env($k) [lindex $was 1] } else { unset ::env($k) }
    }
    if {$rc} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 99}]
    }
    return [list $rc $out]
}
proc gates {out} {
    set g {}
    foreach l [split $out \n] { if {[string match "GATE *" $l]} { lappend g [join [lrange [split $l " "] 0 3] " "] } }
    return $g
}

# A copy of the folders of this tree that the writer and the gate read (tracked files, as they are in the
# working tree), for a test that needs other numbers: the copy's scripts read the copy's spec/numbers.json.
proc tree_copy {dst} {
    file delete -force $dst
    foreach f [split [string trim [exec git -C $::ROOT ls-files views signoff netlist spec]] \n] {
        file mkdir [file join $dst [file dirname $f]]
        file copy [file join $::ROOT $f] [file join $dst $f]
    }
    return $dst
}

set EMPTYDIR [file join $TMP emptybin]
file mkdir $EMPTYDIR

proc write_th22 {name args} {
    global TMP LIB
    set out [file join $TMP $name]
    set o [dict create -lib $LIB]
    foreach {k v} $args { dict set o $k $v }
    lassign [run views/verilog.tcl TH22 {*}$o -out $out] rc msg
    if {$rc} { error $msg }
    return $out
}

# ---------------------------------------------------------------- writer
test vwrite-1 {specify delays are the Liberty values at table point (1,1), per arc, rise then fall} -body {
    set v [write_th22 TH22.v]
    ::ixthal::vcheck::specify_paths [rfile $v] Z
} -result {A {0.1234 0.1567} B {0.1345 0.1678}}

test vwrite-2 {the table point is stated in a comment} -body {
    set t [rfile [write_th22 TH22c.v]]
    list [string match "*input slew 0.0966 ns (index_1 point 1) and load 0.0234 pF (index_2 point 1)*" $t] \
         [string match "*verilog.table_point*" $t]
} -result {1 1}

test vwrite-3 {every UDP row agrees with the hysteresis equation resolved over x} -body {
    set t [rfile [write_th22 TH22d.v]]
    set rows [regexp -all -inline -line {^\s+([01x]) ([01x]) : ([01x]) : ([01x]);$} $t]
    set bad {}
    set n 0
    foreach {all a b z nz} $rows {
        incr n
        if {[::ixthal::vcheck::ref_next {kind threshold m 2 weights {1 1} inputs {A B} output Z} [list $a $b] $z] ne $nz} { lappend bad $all }
    }
    list $n $bad
} -result {27 {}}

test vwrite-4 {x handling: held 1 with one input x stays 1, a possible change gives x} -body {
    list [::ixthal::verilog::next3 2 {1 1} {1 x} 1] [::ixthal::verilog::next3 2 {1 1} {0 x} 0] \
         [::ixthal::verilog::next3 2 {1 1} {1 x} 0] [::ixthal::verilog::next3 2 {1 1} {0 x} 1] \
         [::ixthal::verilog::next3 2 {1 1} {1 1} x] [::ixthal::verilog::next3 2 {1 1} {0 0} x]
} -result {1 0 x x 1 0}

test vwrite-5 {missing Liberty file is refused} -body {
    write_th22 e5.v -lib [file join $TMP none.lib]
} -returnCodes error -match glob -result {*Liberty file*missing*}

test vwrite-6 {a garbled Liberty (group not closed) is refused} -body {
    set t [rfile $LIB]
    set p [wfile [file join $TMP garbled.lib] [string range $t 0 [expr {[string last "\}" $t] - 1}]]]
    write_th22 e6.v -lib $p
} -returnCodes error -match glob -result {*not closed*}

test vwrite-7 {a Liberty whose index differs from spec/numbers.json at the point is refused} -body {
    set p [wfile [file join $TMP shifted.lib] [string map {"0.0186, 0.0966, 0.174" "0.0186, 0.0967, 0.174"} [rfile $LIB]]]
    write_th22 e7.v -lib $p
} -returnCodes error -match glob -result {*index_1 point 1 is 0.0967, spec/numbers.json has 0.0966*}

test vwrite-8 {two cell_rise tables for one arc are refused} -body {
    set t [rfile $LIB]
    set i [string first "cell_fall (T7x7)" $t]
    set p [wfile [file join $TMP twice.lib] "[string range $t 0 [expr {$i - 1}]]cell_rise (T7x7) { values (\"1,1,1,1,1,1,1\",\"1,1,1,1,1,1,1\",\"1,1,1,1,1,1,1\",\"1,1,1,1,1,1,1\",\"1,1,1,1,1,1,1\",\"1,1,1,1,1,1,1\",\"1,1,1,1,1,1,1\"); }\n[string range $t $i end]"]
    write_th22 e8.v -lib $p
} -returnCodes error -match glob -result {*2 cell_rise tables for related pin A*}

test vwrite-9 {numbers without verilog.table_point are refused (a copy of the tree); -numbers is no option} -body {
    set c [tree_copy [file join $TMP copy9]]
    set t [rfile [file join $c spec numbers.json]]
    if {![regsub {"table_point"\s*:\s*\{[^\}]*\}} $t {"tp": 0} t]} { error "no table_point in numbers.json" }
    wfile [file join $c spec numbers.json] $t
    set rc1 [catch {exec $TCLSH [file join $c views verilog.tcl] TH22 -lib $LIB -out [file join $TMP e9.v] 2>@1} m1]
    lassign [run views/verilog.tcl TH22 -lib $LIB -numbers [file join $ROOT spec numbers.json] -out [file join $TMP e9b.v]] rc2 m2
    list $rc1 [string match "*no key verilog.table_point*" $m1] $rc2 [string match "*unknown option -numbers*" $m2]
} -result {1 1 2 1}

test vwrite-10 {a template with the load as variable_1 is read the other way round} -body {
    set g [::ixthal::verilog::lib_parse {library (l) { time_unit : "1ns"; capacitive_load_unit (1,pf);
        lu_table_template (T) { variable_1 : total_output_net_capacitance; variable_2 : input_net_transition;
            index_1 ("0.001, 0.0234"); index_2 ("0.0186, 0.0966"); }
        cell (C) { pin (Z) { timing () { related_pin : "A"; cell_rise (T) { values ("1, 2", "3, 4"); } } } } }} t]
    list [dict get [::ixthal::verilog::lib_point $g t C Z A cell_rise 1 0 0.0966 0.001] value] \
         [dict get [::ixthal::verilog::lib_point $g t C Z A cell_rise 0 1 0.0186 0.0234] value]
} -result {2.0 3.0}

test vwrite-11 {a Liberty in ps is scaled to ns} -body {
    set g [::ixthal::verilog::lib_parse {library (l) { time_unit : "1ps"; capacitive_load_unit (1,ff);
        lu_table_template (T) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
            index_1 ("18.6, 96.6"); index_2 ("1, 23.4"); }
        cell (C) { pin (Z) { timing () { related_pin : "A"; cell_fall (T) { values ("10, 20", "30, 40"); } } } } }} t]
    format %.4f [dict get [::ixthal::verilog::lib_point $g t C Z A cell_fall 1 1 0.0966 0.0234] value]
} -result 0.0400

test vwrite-12 {FILL_1: a module without ports} -body {
    set out [file join $TMP FILL_1.v]
    lassign [run views/verilog.tcl FILL_1 -out $out] rc msg
    list $rc [regexp {\ymodule FILL_1 \(\);} [rfile $out]] [regexp {\y(input|output|inout)\y} [rfile $out]]
} -result {0 1 0}

# ---------------------------------------------------------------- gate
test vgate-1 {the written TH22 model passes both lines} -body {
    set v [write_th22 g1.v]
    lassign [run signoff/behav_verilog.tcl TH22 -verilog $v -lib $LIB -run [file join $TMP r1]] rc out
    list $rc [gates $out] [string match "*12 single-input steps over 0/1 and 36 steps to x from 6 held states, 132/132*" $out]
} -result {0 {{GATE verilog TH22 PASS} {GATE verilog-delay TH22 PASS}} 1}

test vgate-2 {rise and fall swapped in one path fails the delay line} -body {
    set v [write_th22 g2.v]
    wfile $v [string map {"(A => Z) = (0.1234, 0.1567)" "(A => Z) = (0.1567, 0.1234)"} [rfile $v]]
    lassign [run signoff/behav_verilog.tcl TH22 -verilog $v -lib $LIB -run [file join $TMP r2]] rc out
    list $rc [gates $out] [string match "*A rise 0.1567, Liberty cell_rise 0.1234*" $out]
} -result {1 {{GATE verilog TH22 PASS} {GATE verilog-delay TH22 FAIL}} 1}

test vgate-3 {a delay one step off the Liberty value fails, the exact value passes} -body {
    set v [write_th22 g3.v]
    wfile $v [string map {"(B => Z) = (0.1345, 0.1678)" "(B => Z) = (0.1345, 0.1679)"} [rfile $v]]
    lassign [run signoff/behav_verilog.tcl TH22 -verilog $v -lib $LIB -run [file join $TMP r3]] rc out
    list $rc [gates $out]
} -result {1 {{GATE verilog TH22 PASS} {GATE verilog-delay TH22 FAIL}}}

# verilog.specify_abs_ns_max (6e-7 ns): just inside passes and just past fails, above and below
foreach {id val want} {
    3a 0.1678005 PASS
    3b 0.1678007 FAIL
    3c 0.1677995 PASS
    3d 0.1677993 FAIL
} {
    test vgate-$id "B fall written as $val against the Liberty's 0.1678: $want" -body {
        set v [write_th22 g$id.v]
        wfile $v [string map [list "(B => Z) = (0.1345, 0.1678)" "(B => Z) = (0.1345, $val)"] [rfile $v]]
        lassign [run signoff/behav_verilog.tcl TH22 -verilog $v -lib $LIB -run [file join $TMP r$id]] rc out
        lindex [gates $out] 1
    } -result "GATE verilog-delay TH22 $want"
}

test vgate-3e {the Icarus delay limit (verilog.icarus_abs_ns_max) on each side, both orders} -body {
    set lim [dict get [::json::json2dict [rfile [file join $ROOT spec numbers.json]]] verilog icarus_abs_ns_max]
    list [::ixthal::vcheck::off 0.2005 0.2 $lim] [::ixthal::vcheck::off 0.2 0.2005 $lim] \
         [::ixthal::vcheck::off 0.2006 0.2 $lim] [::ixthal::vcheck::off 0.2 0.2006 $lim] $lim
} -result {0 0 1 1 0.0005}

test vgate-4 {a missing specify path fails the delay line} -body {
    set v [write_th22 g4.v]
    wfile $v [string map {"    (B => Z) = (0.1345, 0.1678);\n" ""} [rfile $v]]
    lassign [run signoff/behav_verilog.tcl TH22 -verilog $v -lib $LIB -run [file join $TMP r4]] rc out
    list $rc [gates $out] [string match "*no specify path from B*" $out]
} -result {1 {{GATE verilog TH22 PASS} {GATE verilog-delay TH22 FAIL}} 1}

test vgate-5 {a UDP row that forgets the hold fails the function line} -body {
    set v [write_th22 g5.v]
    wfile $v [string map {"1 0 : 1 : 1;" "1 0 : 1 : 0;"} [rfile $v]]
    lassign [run signoff/behav_verilog.tcl TH22 -verilog $v -lib $LIB -run [file join $TMP r5]] rc out
    list $rc [lindex [gates $out] 0]
} -result {1 {GATE verilog TH22 FAIL}}

test vgate-6 {a UDP row that turns an undecided x into 0 fails the function line} -body {
    set v [write_th22 g6.v]
    wfile $v [string map {"1 x : 0 : x;" "1 x : 0 : 0;"} [rfile $v]]
    lassign [run signoff/behav_verilog.tcl TH22 -verilog $v -lib $LIB -run [file join $TMP r6]] rc out
    list $rc [lindex [gates $out] 0]
} -result {1 {GATE verilog TH22 FAIL}}

test vgate-7 {missing model fails both lines} -body {
    lassign [run signoff/behav_verilog.tcl TH22 -verilog [file join $TMP none.v] -lib $LIB -run [file join $TMP r7]] rc out
    list $rc [gates $out]
} -result {1 {{GATE verilog TH22 FAIL} {GATE verilog-delay TH22 FAIL}}}

test vgate-8 {missing Liberty fails the delay line} -body {
    set v [write_th22 g8.v]
    lassign [run signoff/behav_verilog.tcl TH22 -verilog $v -lib [file join $TMP none.lib] -run [file join $TMP r8]] rc out
    list $rc [gates $out]
} -result {1 {{GATE verilog TH22 PASS} {GATE verilog-delay TH22 FAIL}}}

test vgate-9 {iverilog missing from PATH fails} -body {
    set v [write_th22 g9.v]
    lassign [run signoff/behav_verilog.tcl -env [list PATH $EMPTYDIR] TH22 -verilog $v -lib $LIB -run [file join $TMP r9]] rc out
    list $rc [gates $out] [string match "*iverilog not found on PATH*" $out]
} -result {1 {{GATE verilog TH22 FAIL} {GATE verilog-delay TH22 FAIL}} 1}

test vgate-10 {a model that does not compile fails} -body {
    set v [write_th22 g10.v]
    wfile $v [string map {"endprimitive" "endprimitiv"} [rfile $v]]
    lassign [run signoff/behav_verilog.tcl TH22 -verilog $v -lib $LIB -run [file join $TMP r10]] rc out
    list $rc [gates $out] [string match "*iverilog failed*" $out]
} -result {1 {{GATE verilog TH22 FAIL} {GATE verilog-delay TH22 FAIL}} 1}

test vgate-11 {FILL_1: the written model passes; one with ports fails} -body {
    set out [file join $TMP fill FILL_1.v]
    run views/verilog.tcl FILL_1 -out $out
    lassign [run signoff/behav_verilog.tcl FILL_1 -verilog $out -run [file join $TMP r11a]] rc1 out1
    set p [wfile [file join $TMP fill FILL_1p.v] "module FILL_1 (VDD, VSS); inout VDD, VSS; endmodule\n"]
    lassign [run signoff/behav_verilog.tcl FILL_1 -verilog $p -run [file join $TMP r11b]] rc2 out2
    list $rc1 [gates $out1] $rc2 [gates $out2]
} -result {0 {{GATE verilog FILL_1 PASS}} 1 {{GATE verilog FILL_1 FAIL}}}

test vgate-12 {the reference: exhaustive cases cover every held state and every single-input change} -body {
    set c [::ixthal::vcheck::cases {kind threshold m 2 weights {1 1} inputs {A B} output Z}]
    list [dict get $c held] [dict get $c n01] [dict get $c nx] [llength [dict get $c seq]]
} -result {6 12 36 132}

test vwrite-13 {the writer takes the function from a .gnet as well: same model as from cells.json} -body {
    set g [wfile [file join $TMP TH22.gnet] "cell TH22\nfunction 2 {1 1}\ninputs A B\noutput Z\ninternal X\nsupplies VDD VSS
device MP5 pmos d Z g X s VDD b VDD w 1.12 l 0.13 network out_p\ndevice MN5 nmos d Z g X s VSS b VSS w 0.74 l 0.13 network out_n\n"]
    set a [rfile [write_th22 fromcells.v]]
    set b [rfile [write_th22 fromgnet.v -gnet $g]]
    expr {$a eq $b}
} -result 1

test vwrite-14 {a .gnet for another cell is refused} -body {
    set g [wfile [file join $TMP other.gnet] "cell TH12\nfunction 1 {1 1}\ninputs A B\noutput Z\ninternal X\nsupplies VDD VSS
device MN5 nmos d Z g X s VSS b VSS w 0.74 l 0.13 network out_n\n"]
    write_th22 other.v -gnet $g
} -returnCodes error -match glob -result {*describes*TH12*not TH22*}

# ---------------------------------------------------------------- static cells (every weight reaches m)
# A stand-in Liberty for another cell name: the stand-in's TH22 tables under that name.
proc lib_for {cell} {
    global TMP LIB
    return [wfile [file join $TMP lib_$cell.lib] [string map [list "cell (TH22)" "cell ($cell)"] [rfile $LIB]]]
}
# A cell list holding one two-input threshold cell.
proc cells_for {cell m weights} {
    global TMP
    return [wfile [file join $TMP cells_$cell.json] "{\"cells\": {\"$cell\": {\"kind\": \"threshold\", \"m\": $m, \"weights\": \[[join $weights {, }]\], \"inputs\": \[\"A\", \"B\"\], \"output\": \"Z\", \"sizing\": \"default\"}}}"]
}
proc write_cell {cell args} {
    global TMP
    set out [file join $TMP $cell.v]
    set o [dict create -lib [lib_for $cell]]
    foreach {k v} $args { dict set o $k $v }
    lassign [run views/verilog.tcl $cell {*}$o -out $out] rc msg
    if {$rc} { error $msg }
    return $out
}
# Icarus: for every input vector v, Z after (all inputs 0, then v) and after (all inputs 1, then v).
# Returns the vectors where the two differ: the states the model holds.
proc held_vectors {cell vfile n} {
    global TMP
    set ins [lrange {A B C D} 0 [expr {$n - 1}]]
    set L [list "`timescale 1ns/1ps" "module tb;" "  reg [join $ins {, }];" "  wire Z;"]
    set conn [lmap i $ins {string cat ".$i\($i\)"}]
    lappend L "  $cell dut ([join $conn {, }], .Z(Z));" "  initial begin"
    foreach v [::ixthal::vcheck::vectors $n {0 1}] {
        foreach pre {0 1} {
            lappend L "    [join [lmap i $ins {string cat "$i = 1'b$pre;"}] { }] #2;"
            lappend L "    [join [lmap i $ins b $v {string cat "$i = 1'b$b;"}] { }] #2;"
            lappend L "    \$display(\"H [join $v {}] $pre %b\", Z);"
        }
    }
    lappend L "    \$finish;" "  end" "endmodule"
    set log [::ixthal::vcheck::icarus [file join $TMP held_$cell] "[join $L \n]\n" $vfile]
    set z [dict create]
    foreach line [split $log \n] {
        if {[regexp {^H (\S+) ([01]) (\S+)$} [string trim $line] -> v pre val]} { dict set z $v $pre $val }
    }
    set held {}
    foreach v [::ixthal::vcheck::vectors $n {0 1}] {
        set k [join $v {}]
        if {![dict exists $z $k 0] || ![dict exists $z $k 1]} { error "Icarus printed no sample for $k" }
        if {[dict get $z $k 0] ne [dict get $z $k 1]} { lappend held $k }
    }
    return $held
}

test vstatic-1 {TH12 (cells.json): a combinational OR, no UDP, no state; specify delays from the Liberty as for TH22} -body {
    set t [rfile [write_cell TH12]]
    regsub -all {//[^\n]*} $t {} code
    list [regexp {\n  or u_or \(Z, A, B\);\n} $t] [regexp {\y(primitive|reg|table)\y} $code] \
         [::ixthal::vcheck::specify_paths $t Z]
} -result {1 0 {A {0.1234 0.1567} B {0.1345 0.1678}}}

test vstatic-2 {in Icarus the static model holds nothing (Z the same after either history), the hysteresis model holds 01 and 10} -body {
    list [held_vectors TH12 [write_cell TH12 -cells [cells_for TH12 1 {1 1}]] 2] \
         [held_vectors TH22 [write_th22 held22.v] 2]
} -result {{} {01 10}}

test vstatic-3 {the static model passes the Verilog gate: the hysteresis equation and the Liberty delays} -body {
    set v [write_cell TH12]
    lassign [run signoff/behav_verilog.tcl TH12 -verilog $v -lib [lib_for TH12] -run [file join $TMP rs3]] rc out
    list $rc [gates $out]
} -result {0 {{GATE verilog TH12 PASS} {GATE verilog-delay TH12 PASS}}}

# The limit: static exactly when every weight (once clamped) equals m; each side, both input orders.
# Where a weight is above m the model's comment names the weights as given.
foreach {id m w static} {
    s22 2 {2 2} 1
    h21 2 {2 1} 0
    h12 2 {1 2} 0
    s32 2 {3 2} 1
    s23 2 {2 3} 1
    h31 2 {3 1} 0
    h13 2 {1 3} 0
} {
    test vstatic-edge-$id "m $m weights {$w}: [expr {$static ? {static model} : {hysteresis model}}]" -body {
        set c TX$id
        set t [rfile [write_cell $c -cells [cells_for $c $m $w]]]
        set held [held_vectors $c [file join $TMP $c.v] 2]
        list [regexp {\n  or u_or } $t] [regexp {\yprimitive\y} $t] [expr {[llength $held] > 0}] \
             [regexp {// Weights as given} $t]
    } -result [list $static [expr {!$static}] [expr {!$static}] [expr {$w ne [::ixthal::thfunc::clamp $m $w]}]]
}

# ---------------------------------------------------------------- the inverter (kind inverter: Y = not A)
# A stand-in Liberty for INV_X1: the stand-in's arc A -> Z as the negative-unate arc A -> Y (B removed).
proc lib_inv {} {
    global TMP LIB
    set t [string map {"cell (TH22)" "cell (INV_X1)" "pin (Z)" "pin (Y)" positive_unate negative_unate} [rfile $LIB]]
    regsub {\n    pin \(B\)[^\n]*} $t {} t
    if {![regsub {\n      timing \(\) \{\n        related_pin : "B";.*$} $t "\n    \}\n  \}\n\}\n" t]} { error "stand-in has no B arc" }
    return [wfile [file join $TMP lib_INV_X1.lib] $t]
}
proc write_inv {name} {
    global TMP
    set out [file join $TMP $name]
    lassign [run views/verilog.tcl INV_X1 -lib [lib_inv] -out $out] rc msg
    if {$rc} { error $msg }
    return $out
}

test vinv-1 {INV_X1: a not gate, specify (A => Y) = (cell_rise, cell_fall) of the negative arc; both lines pass} -body {
    set v [write_inv INV_X1.v]
    set t [rfile $v]
    lassign [run signoff/behav_verilog.tcl INV_X1 -verilog $v -lib [lib_inv] -run [file join $TMP ri1]] rc out
    list [regexp {\n  not u_not \(Y, A\);\n} $t] [::ixthal::vcheck::specify_paths $t Y] $rc [gates $out]
} -result {1 {A {0.1234 0.1567}} 0 {{GATE verilog INV_X1 PASS} {GATE verilog-delay INV_X1 PASS}}}

test vinv-2 {INV_X1: rise and fall swapped in the specify pair fails the delay line (the stand-in's 0.1234 and 0.1567)} -body {
    set t [rfile [write_inv INV_X1.v]]
    set v [wfile [file join $TMP inv_swapped.v] [string map {"(A => Y) = (0.1234, 0.1567);" "(A => Y) = (0.1567, 0.1234);"} $t]]
    lassign [run signoff/behav_verilog.tcl INV_X1 -verilog $v -lib [lib_inv] -run [file join $TMP ri2]] rc out
    list [expr {$t ne [rfile $v]}] $rc [gates $out] [regexp {A rise 0.1567, Liberty cell_rise 0.1234} $out]
} -result {1 1 {{GATE verilog INV_X1 PASS} {GATE verilog-delay INV_X1 FAIL}} 1}

test vinv-3 {INV_X1: a buffer in place of the not gate fails the function line} -body {
    set t [rfile [write_inv INV_X1.v]]
    set v [wfile [file join $TMP inv_buf.v] [string map {"not u_not (Y, A);" "buf u_not (Y, A);"} $t]]
    lassign [run signoff/behav_verilog.tcl INV_X1 -verilog $v -lib [lib_inv] -run [file join $TMP ri3]] rc out
    list [expr {$t ne [rfile $v]}] $rc [lindex [gates $out] 0]
} -result {1 1 {GATE verilog INV_X1 FAIL}}

test vinv-4 {INV_X1: a model that turns x on A into 1 fails the function line (not x gives x)} -body {
    set t [rfile [write_inv INV_X1.v]]
    set v [wfile [file join $TMP inv_x.v] [string map {"not u_not (Y, A);" "assign Y = (A === 1'b1) ? 1'b0 : 1'b1;"} $t]]
    lassign [run signoff/behav_verilog.tcl INV_X1 -verilog $v -lib [lib_inv] -run [file join $TMP ri4]] rc out
    list [expr {$t ne [rfile $v]}] $rc [lindex [gates $out] 0] [regexp {expected x got 1} $out]
} -result {1 1 {GATE verilog INV_X1 FAIL} 1}

test vinv-5 {the inverter's reference: held states A=0 and A=1, each to the other 0/1 value and to x} -body {
    set f {kind inverter inputs A output Y}
    set c [::ixthal::vcheck::cases $f]
    list [dict get $c held] [dict get $c n01] [dict get $c nx] [dict get $c seq] [dict get $c ref] \
         [::ixthal::vcheck::ref_next $f x 0] [::ixthal::vcheck::ref_next $f 0 0] [::ixthal::vcheck::ref_next $f 1 1]
} -result {2 2 4 {0 0 1 0 0 x 0 0 x 1 1 0 1 1 x 1 1 x} {1 1 0 1 1 x 1 1 x 0 0 1 0 0 x 0 0 x} x 1 0}

cleanupTests
