# Unit tests of the block's netlist generator (block/design.tcl) on constructed cells files, no layout: the roles
# picked by function (C-element, OR bit completion, 2-of-3 carry rails, inverter acknowledge, any other threshold
# cell in the completion tree), the forms it falls back to when a role has no cell, every characterised cell with an
# instance, errors on a cells file it cannot build from; and the Icarus testbench it writes, run with stand-in cell
# models written here from the cells file (threshold with hysteresis, inverter), checked by
# ::ixthal::block::sim_check: it passes, and fails when a cell model has the wrong function (a 2-of-3 cell as OR, a
# C-element without hysteresis) or when a trace is edited (carry rails swapped, an output before complete inputs).
# Tools run: iverilog and vvp (well under a second each).
# Run: tclsh tests/unit/block_design.test   (exit status 1 when any test fails)
package require tcltest
package require json
namespace import ::tcltest::test ::tcltest::cleanupTests

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root block blocklib.tcl]
source [file join $root block design.tcl]
set tmp [file join $root build block design_unit.[pid]]
file delete -force $tmp
file mkdir $tmp
proc slurp {path} { set f [open $path r]; set t [read $f]; close $f; return $t }
proc spit {path text} { file mkdir [file dirname $path]; set f [open $path w]; puts -nonewline $f $text; close $f; return $path }
set N [::json::json2dict [slurp [file join $root spec numbers.json]]]
set top [dict get $N block name]

# constructed cells: every role, a second 2-of-3 cell, an extra threshold cell, a fill cell and an uncharacterised one
proc th {m weights {char 1}} {
    set ins [lrange {A B C D} 0 [llength $weights]-1]
    set d [dict create kind threshold m $m weights $weights inputs $ins output Z sizing default]
    if {$char} { dict set d characterise true }
    return $d
}
set ALL [dict create cells [dict create \
    TH22 [th 2 {1 1}] FILL_1 {kind fill sites 1} TH12 [th 1 {1 1}] TH13 [th 1 {1 1 1} 0] TH23 [th 2 {1 1 1}] \
    TH23S [th 2 {1 1 1}] TH34W2 [th 3 {2 1 1 1}] INV_X1 {kind inverter inputs A output Y characterise true}]]
proc only {cj names} {
    dict for {n e} [dict get $cj cells] { if {$n ni $names} { dict unset e characterise; dict set cj cells $n $e } }
    return $cj
}
proc masters_count {D} {
    set c [dict create]
    foreach i [dict get $D insts] { dict incr c [lindex $i 1] }
    return [lsort -stride 2 $c]
}
proc ports {D} { list [dict get $D inputs] [lmap o [dict get $D outputs] {lindex $o 0}] }

test design-roles-1 {every role filled: dual-rail bits, carry rails, acknowledge; every characterised cell has an instance} -body {
    set D [::ixthal::blockgen::design $ALL $top]
    list [dict get $D mode] [dict get $D roles] [ports $D] [masters_count $D] [dict get $D fns]
} -result {dual {celem TH22 or2 TH12 maj {TH23 TH23S} inv INV_X1 extra TH34W2} {{a1 a0 b1 b0 c1 c0} {co1 co0 done ko}} {INV_X1 1 TH12 4 TH22 5 TH23 1 TH23S 1 TH34W2 1} {co {2 {a b c}}}}

test design-roles-2 {the cells picked by function: carry rail 1 from the first 2-of-3 cell, rail 0 from the second; the
extra cell takes the bit completions and joins the tree; ko inverts done} -body {
    set D [::ixthal::blockgen::design $ALL $top]
    set I [dict create]
    foreach i [dict get $D insts] { dict set I [lindex $i 0] [lrange $i 1 2] }
    list [dict get $I u_cr1] [dict get $I u_cr0] [dict get $I u_co1] [dict get $I u_done] [dict get $I u_ko] \
         [dict get $I u_x_th34w2] [dict get $I u_t_a]
} -result {{TH23 {A a1 B b1 C c1 Z cr1}} {TH23S {A a0 B b0 C c0 Z cr0}} {TH22 {A cr1 B tin Z co1}} {TH12 {A co1 B co0 Z done}} {INV_X1 {A done Y ko}} {TH34W2 {A t_a B t_b C t_c D t_a Z x_th34w2}} {TH12 {A a1 B a0 Z t_a}}}

test design-roles-3 {TH22 alone: four request lines into a tree of three C-elements (the block before the other cells)} -body {
    set D [::ixthal::blockgen::design [only $ALL TH22] $top]
    list [dict get $D mode] [ports $D] [lmap i [dict get $D insts] {lrange $i 0 2}]
} -result {single {{a b c d} done} {{u_c1 TH22 {A a B b Z c_1}} {u_c2 TH22 {A c B d Z c_2}} {u_c3 TH22 {A c_1 B c_2 Z done}}}}

test design-roles-4 {no OR cell: a 2-of-3 cell has no carry to compute and joins the tree on the request lines; no inverter: no ko} -body {
    set D [::ixthal::blockgen::design [only $ALL {TH22 TH23}] $top]
    list [dict get $D mode] [dict get $D roles] [ports $D] [masters_count $D] \
         [lrange [lsearch -inline -index 0 [dict get $D insts] u_x_th23] 1 2]
} -result {single {celem TH22 or2 {} maj {} inv {} extra TH23} {{a b c d} done} {TH22 4 TH23 1} {TH23 {A a B b C c Z x_th23}}}

test design-roles-5 {one 2-of-3 cell takes both carry rails; no 2-of-3 cell: no carry, done is the input completion} -body {
    set D1 [::ixthal::blockgen::design [only $ALL {TH22 TH12 TH23}] $top]
    set D2 [::ixthal::blockgen::design [only $ALL {TH22 TH12 INV_X1}] $top]
    list [lindex [lsearch -inline -index 0 [dict get $D1 insts] u_cr0] 1] [ports $D1] [ports $D2] [masters_count $D2]
} -result {TH23 {{a1 a0 b1 b0 c1 c0} {co1 co0 done}} {{a1 a0 b1 b0 c1 c0} {done ko}} {INV_X1 1 TH12 3 TH22 2}}

test design-roles-6 {no C-element, an unknown kind, or a threshold never reached stops the generator; fill and
uncharacterised cells are left out} -body {
    set a [catch {::ixthal::blockgen::design [only $ALL {TH12 TH23}] $top} e1]
    set cj $ALL; dict set cj cells NAND2 {kind static inputs {A B} output Y characterise true}
    set b [catch {::ixthal::blockgen::design $cj $top} e2]
    set cj $ALL; dict set cj cells THX [th 5 {1 1}]
    set c [catch {::ixthal::blockgen::design $cj $top} e3]
    set D [::ixthal::blockgen::design $ALL $top]
    list $a [string match "*no characterised C-element*" $e1] $b [string match "*NAND2 of kind static*" $e2] \
         $c [string match "*THX never reaches*" $e3] [expr {"FILL_1" in [dict get $D masters]}] [expr {"TH13" in [dict get $D masters]}]
} -result {1 1 1 1 1 1 0 0}

test design-roles-7 {the design does not depend on the order of the cells in the file} -body {
    set rev [dict create cells [dict create {*}[lreverse [dict get $ALL cells]]]]
    # lreverse swaps names and entries pairwise: rebuild the pairs in reverse order
    set r [dict create]
    foreach n [lreverse [dict keys [dict get $ALL cells]]] { dict set r $n [dict get $ALL cells $n] }
    expr {[dict get [::ixthal::blockgen::design [dict create cells $r] $top] verilog] eq [dict get [::ixthal::blockgen::design $ALL $top] verilog]}
} -result 1

test design-roles-8 {the repository's cells file gives a block with every characterised cell} -body {
    set cj [::json::json2dict [slurp [file join $root netlist cells.json]]]
    set D [::ixthal::blockgen::design $cj $top]
    set want [lsort [dict keys [::ixthal::blockgen::models $cj]]]
    list [expr {[dict get $D masters] eq $want}] [expr {[llength $want] > 0}]
} -result {1 1}

# ---- the testbench with stand-in models -------------------------------------------------------------------------------
# models: threshold cells with hysteresis (out 1 once the weighted sum reaches m, 0 once every input is 0, else held),
# 20 ps after the input change; inverters 15 ps. wrong: dict cell -> "or" (threshold 1) or "nohyst" (no hold).
proc models_v {models {wrong {}}} {
    set t "`timescale 1ps/1ps\n"
    dict for {n c} $models {
        set ins [dict get $c inputs]; set o [dict get $c output]
        append t "module $n ([join [concat $ins $o] {, }]);\n  input [join $ins {, }];\n  output $o;\n"
        if {[dict get $c kind] eq "inverter"} {
            append t "  assign #15 $o = ~[lindex $ins 0];\nendmodule\n"
            continue
        }
        set m [dict get $c m]
        set w [expr {[dict exists $wrong $n] ? [dict get $wrong $n] : ""}]
        if {$w eq "or"} { set m 1 }
        set sum [join [lmap p $ins k [dict get $c weights] {string cat "($k * $p)"}] " + "]
        set hold [expr {$w eq "nohyst" ? "else r = 1'b0;" : "else if (s == 0) r = 1'b0;"}]
        append t "  reg r; integer s;\n  initial r = 1'b0;\n  always @(*) begin s = $sum; if (s >= $m) r = 1'b1; $hold end\n"
        append t "  assign #20 $o = r;\nendmodule\n"
    }
    return $t
}
proc run_tb {name D {wrong {}} {cycles 20}} {
    set dir [file join $::tmp $name]
    file mkdir $dir
    spit $dir/top.v [dict get $D verilog]
    spit $dir/models.v [models_v [dict get $D models] $wrong]
    spit $dir/tb.v [::ixthal::blockgen::testbench $D]
    exec iverilog -g2012 -DSEED=[dict get $::N block seed] -DCYCLES=$cycles -o $dir/tb.vvp $dir/tb.v $dir/top.v $dir/models.v
    exec vvp -n $dir/tb.vvp +trace=$dir/tb.trace
    return [slurp $dir/tb.trace]
}

test design-sim-1 {the full block with hysteresis models keeps the protocol: every output once each way per cycle, the carry both 1 and 0} -body {
    set D [::ixthal::blockgen::design $ALL $top]
    set R [::ixthal::block::sim_check [run_tb full $D] 20 $D]
    set ones [dict get $R ones co]
    list [dict get $R ok] [dict get $R reason] \
         [expr {[dict get $R moves] eq [list co1 [expr {2 * $ones}] co0 [expr {2 * (20 - $ones)}] done 40 ko 40]}] \
         [expr {$ones > 0 && $ones < 20}]
} -result {1 {} 1 1}

test design-sim-2 {a 2-of-3 cell modelled as OR, or a C-element without hysteresis, fails the protocol check} -body {
    set D [::ixthal::blockgen::design $ALL $top]
    set r1 [::ixthal::block::sim_check [run_tb or23 $D {TH23 or}] 20 $D]
    set r2 [::ixthal::block::sim_check [run_tb nohyst $D {TH22 nohyst}] 20 $D]
    list [dict get $r1 ok] [dict get $r2 ok] [dict get $r1 reason] [dict get $r2 reason]
} -match glob -result {0 0 {*co1*rose*} {*}}

test design-sim-3 {a trace with the carry rails swapped, or done rising before the last input, fails} -body {
    set D [::ixthal::blockgen::design $ALL $top]
    set t [run_tb edit $D]
    set swapped [string map {" co1 " " co0 " " co0 " " co1 "} $t]
    # the first rise of done moved to just after the first input's rise in that wave
    set L [split $t \n]
    set i [expr {[lsearch -exact $L "PHASE 1 DATA"] + 1}]
    set t1 [lindex $L $i 1]
    set L [lreplace $L [lsearch -regexp $L {^V \d+ done 1$}] [lsearch -regexp $L {^V \d+ done 1$}]]
    set early [join [linsert $L [expr {$i + 1}] "V $t1 done 1"] \n]
    set r1 [::ixthal::block::sim_check $swapped 20 $D]
    set r2 [::ixthal::block::sim_check $early 20 $D]
    list [dict get $r1 ok] [string match "*of co*: co is*" [dict get $r1 reason]] [dict get $r2 ok] [dict get $r2 reason]
} -match glob -result {0 1 0 *done rose*}

test design-sim-4 {TH22 alone: the request-line block keeps the protocol} -body {
    set D [::ixthal::blockgen::design [only $ALL TH22] $top]
    set R [::ixthal::block::sim_check [run_tb single $D] 20 $D]
    list [dict get $R ok] [dict get $R moves]
} -result {1 {done 40}}

set failed $::tcltest::numTests(Failed)
file delete -force $tmp
cleanupTests
if {$failed > 0} { exit 1 }
