# Tests of the Liberty reader (signoff/liberty_read.tcl), writer (views/liberty.tcl) and checks
# (signoff/liberty_check.tcl: regeneration, re-simulation, OpenSTA read). Run: tclsh tests/unit/liberty.test
# Most cases use synthetic characterisation results and the libraries written from them. Tool runs:
# OpenSTA a few times (well under a second each); ngspice for the re-simulation cases on the
# committed lib/ixthal_tt_1p20V_27C.lib with the netlist its header names (about 5 s a run).
package require tcltest
namespace import ::tcltest::*

set ROOT [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set TMP [file join $ROOT build tests liberty]
file delete -force $TMP
file mkdir $TMP
set TCLSH [info nameofexecutable]
set ::env(PDK) ihp-sg13g2

source [file join $ROOT signoff liberty_check.tcl]
source [file join $ROOT views liberty.tcl]

proc wfile {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}
proc rfile {path} { set f [open $path]; set t [read $f]; close $f; return $t }
proc gates {text} {
    set r {}
    foreach l [split $text \n] { if {[regexp {^GATE (\S+) (\S+) (PASS|FAIL)} $l -> g s v]} { lappend r [list $g $s $v] } }
    return $r
}
proc run {script args} {
    global TCLSH ROOT
    set envmods {}
    if {[lindex $args 0] eq "-env"} { set envmods [lindex $args 1]; set args [lrange $args 2 end] }
    set saved {}
    foreach {k v} $envmods {
        lappend saved $k [expr {[info exists ::env($k)] ? [list 1 $::env($k)] : [list 0 {}]}]
        set ::env($k) $v
    }
    set rc [catch {exec $TCLSH [file join $ROOT {*}$script] {*}$args 2>@1} out]
    foreach {k s} $saved {
        if {[lindex $s 0]} { set ::env($k) [lindex $s 1] } else { unset ::env($k) }
    }
    return [list $rc $out]
}

set NUM [::ixthal::libcheck::numbers]
set LI [dict get $NUM liberty]
set SLEWS [dict get $LI slews_ns]
set LOADS [dict get $LI loads_pf]
set REL [dict get $LI regen_rel_max]
set ABSPS [dict get $LI regen_abs_ps_max]

# Synthetic TH22 result of one corner: smooth tables, scaled by f.
proc synth_result {corner {f 1.0}} {
    set c [dict get $::NUM corners $corner]
    set arcs {}
    foreach p {A B} {
        foreach e {rise fall} {
            set d {}; set t {}; set en {}
            set vdd [dict get $c vdd]
            foreach s $::SLEWS {
                set rd {}; set rt {}; set re {}
                foreach l $::LOADS {
                    lappend rd [expr {$f * (0.12 + 0.3 * $s + 3.0 * $l)}]
                    lappend rt [expr {$f * (0.03 + 0.05 * $s + 4.0 * $l)}]
                    # energy (J): internal f * (8 + 4 s + 10 l) fJ (rise), 6 + 3 s + 10 l (fall), plus C V^2 / 2
                    lappend re [expr {1e-15 * $f * ($e eq "rise" ? 8 + 4 * $s + 10 * $l : 6 + 3 * $s + 10 * $l) + $l * 1e-12 * $vdd * $vdd / 2}]
                }
                lappend d $rd; lappend t $rt; lappend en $re
            }
            lappend arcs [dict create pin $p out Z in_edge $e out_edge $e sense positive_unate delay $d trans $t energy $en]
        }
    }
    set leak {}
    foreach w {!A&!B&!Z !A&B&!Z !A&B&Z A&!B&!Z A&!B&Z A&B&Z} { lappend leak [dict create when $w power_w [expr {$f * 2e-10}]] }
    set pins [dict create A [dict create rise 0.006 fall 0.0058 rise_range {0.004 0.008} fall_range {0.0037 0.0083}] \
        B [dict create rise 0.0059 fall 0.006 rise_range {0.0045 0.007} fall_range {0.0042 0.0076}]]
    # input-pin energy (J): f * (1 + 2 s) fJ rising, f * (0.5 + s) fJ falling
    set passive {}
    foreach p {A B} o {B A} {
        lappend passive [dict create pin $p when "!$o&!Z" out 0 rise [lmap s $::SLEWS {expr {1e-15 * $f * (1 + 2 * $s)}}] \
            fall [lmap s $::SLEWS {expr {1e-15 * $f * (0.5 + $s)}}] slew_rise $::SLEWS slew_fall $::SLEWS]
    }
    return [dict create kind threshold inputs {A B} output Z m 2 weights {1 1} vdd [dict get $c vdd] temp [dict get $c temp] \
        slews_ns $::SLEWS loads_pf $::LOADS netlist [file join $::ROOT cells TH22 TH22.cdl] arcs $arcs leakage $leak pins $pins \
        passive $passive]
}

# Write the three libraries of synthetic results into dir; mods: dict corner -> factor.
proc synth_libs {dir {mods {}}} {
    dict for {cn corner} [dict get $::NUM corners] {
        set f [expr {[dict exists $mods $cn] ? [dict get $mods $cn] : 1.0}]
        ::ixthal::libw::write_lib [file join $dir [dict get $corner lib].lib] $cn $corner $::NUM \
            [dict create TH22 [synth_result $cn $f]] [dict create TH22 38.7072] [dict create FILL_1 2.4192]
    }
    return $dir
}

# ---------------------------------------------------------------------------------------------
# Reader
test lib-1.1 {the reader parses groups, simple and complex attributes, comments and continuations} -body {
    set t "/* c */ library (L) \{\n  time_unit : \"1ns\" ;\n  capacitive_load_unit (1,pf);\n  cell (X) \{ area : 2.5;\n  t (T) \{ index_1 (\"1, 2\"); values ( \\\n \"3, 4\", \\\n \"5, 6\" ); \}\n \}\n\}\n"
    set tree [::ixthal::liberty::parse_text $t]
    set lib [::ixthal::liberty::find_one $tree group library]
    set cell [::ixthal::liberty::find_one [lindex $lib 3] group cell]
    set tg [::ixthal::liberty::find_one [lindex $cell 3] group t]
    list [lindex $lib 2] [::ixthal::liberty::attr [lindex $lib 3] time_unit] [lindex [::ixthal::liberty::find_one [lindex $lib 3] complex capacitive_load_unit] 2] \
        [::ixthal::liberty::attr [lindex $cell 3] area] [lindex [::ixthal::liberty::find_one [lindex $tg 3] complex values] 2]
} -result {L 1ns {1 pf} 2.5 {{3, 4} {5, 6}}}

test lib-1.2 {a missing, an empty and a truncated file, an unparsable line and an open string each fail} -body {
    set good [rfile [synth_libs [file join $TMP l12]]/ixthal_tt_1p20V_27C.lib]
    set r {}
    lappend r [catch {::ixthal::liberty::read_file [file join $TMP none.lib]} e] [string match "*does not exist*" $e]
    lappend r [catch {::ixthal::liberty::read_file [wfile [file join $TMP e.lib] "\n"]} e] [string match "*empty*" $e]
    lappend r [catch {::ixthal::liberty::read_file [wfile [file join $TMP t.lib] [string range $good 0 [expr {[string first "timing () \{" $good] - 1}]]]} e] [string match "*not closed*" $e]
    lappend r [catch {::ixthal::liberty::read_file [wfile [file join $TMP u.lib] [string map {"area : " "area "} $good]]} e] [string match "*line *expected ':' or '('*" $e]
    lappend r [catch {::ixthal::liberty::read_file [wfile [file join $TMP s.lib] [string map {"\"1ns\"" "\"1ns"} $good]]} e] [string match "*" $e]
} -result {1 1 1 1 1 1 1 1 1 1}

test lib-1.3 {a table with a short row or a missing row fails} -body {
    set t "g (T) \{ index_1 (\"1, 2\"); index_2 (\"1, 2\"); values (\"3, 4\", \"5\"); \}"
    set a [catch {::ixthal::liberty::table [lindex [::ixthal::liberty::parse_text $t] 0] x} e1]
    set t "g (T) \{ index_1 (\"1, 2\"); index_2 (\"1, 2\"); values (\"3, 4\"); \}"
    set b [catch {::ixthal::liberty::table [lindex [::ixthal::liberty::parse_text $t] 0] x} e2]
    list $a [string match "*row has 1 entries*" $e1] $b [string match "*values has 1 rows*" $e2]
} -result {1 1 1 1}

test lib-1.4 {bilinear interpolation: grid points exact, the centre of a cell the mean of its corners} -body {
    set tab [dict create index_1 {1 2} index_2 {10 20} values {{1 2} {3 5}}]
    list [::ixthal::liberty::interp $tab 2 10] [::ixthal::liberty::interp $tab 1.5 15] [::ixthal::liberty::interp $tab 1 20]
} -result {3.0 2.75 2.0}

# ---------------------------------------------------------------------------------------------
# Writer
test lib-2.1 {the writer's library reads back with every figure of the results, the statetable and the units} -body {
    set d [synth_libs [file join $TMP l21]]
    set p [file join $d ixthal_tt_1p20V_27C.lib]
    set tree [::ixthal::liberty::read_file $p]
    set lib [::ixthal::liberty::find_one $tree group library]
    ::ixthal::liberty::check_units [lindex $lib 3] $p
    set cells [::ixthal::liberty::find_all [lindex $lib 3] group cell]
    set th [lindex $cells 0]
    set st [::ixthal::liberty::find_one [lindex $th 3] group statetable]
    set tab [::ixthal::liberty::arc_table $th Z B cell_fall]
    set r [synth_result tt]
    set want [lindex [dict get [lindex [dict get $r arcs] 3] delay] 4 5]
    list [lmap c $cells {lindex $c 2 0}] [lindex $st 2] [string map {"\n" "" " " ""} [::ixthal::liberty::attr [lindex $st 3] table]] \
        [expr {abs([lindex [dict get $tab values] 4 5] - $want) < 1e-6 * $want}] \
        [dict get [::ixthal::liberty::cell_figures $th] "TH22 leakage_power A&!B&Z"] \
        [dict get [::ixthal::liberty::cell_figures [lindex $cells 1]] "FILL_1 area"]
} -result {{TH22 FILL_1} {{A B} IQ} LL:-:L,LH:-:N,HL:-:N,HH:-:H 1 {leakage 200.0} {area 2.4192}}

test lib-2.2 {statetable and set terms of a three-input gate with a weight} -body {
    list [::ixthal::libw::statetable_rows {A B C} {2 1 1} 3] [::ixthal::libw::set_terms {A B C} {2 1 1} 3] \
        [::ixthal::libw::set_terms {A B} {1 1} 2]
} -result {{{L L L : - : L} {L L H : - : N} {L H L : - : N} {L H H : - : N} {H L L : - : N} {H L H : - : H} {H H L : - : H} {H H H : - : H}} {{A C} {A B}} {{A B}}}

test lib-2.3 {results on other table indices, a missing table and a missing area are refused} -body {
    set r [synth_result tt]
    set corner [dict get $NUM corners tt]
    set bad [dict replace $r slews_ns [lrange $SLEWS 0 5]]
    set a [catch {::ixthal::libw::cell_text TH22 $bad 1.0 T $NUM $corner} e1]
    set arcs [lrange [dict get $r arcs] 0 2]
    set b [catch {::ixthal::libw::cell_text TH22 [dict replace $r arcs $arcs] 1.0 T $NUM $corner} e2]
    set c [catch {::ixthal::libw::lef_area [wfile [file join $TMP x.lef] "MACRO X\nEND X\n"]} e3]
    list $a [string match "*measured on slews*" $e1] $b [string match "*B->Z has no*" $e2] $c [string match "*no SIZE*" $e3] \
        [::ixthal::libw::lef_area [wfile [file join $TMP y.lef] "MACRO Y\n  SIZE 7.680 BY 5.040 ;\nEND Y\n"]]
} -result {1 1 1 1 1 1 38.7072}

# ---------------------------------------------------------------------------------------------
# Regeneration comparison
proc figs1 {type v} { dict create "C k" [list $type $v] }

test lib-3.1 {a time figure 1 % plus one step off fails and one within passes, too high and too low} -body {
    set step 1e-7
    set r {}
    foreach f [list [expr {1 + $REL - $step}] [expr {1 + $REL + $step}] [expr {1 - $REL + $step}] [expr {1 - $REL - $step}]] {
        lappend r [dict get [::ixthal::libcheck::compare_figures [figs1 time [expr {1.0 * $f}]] [figs1 time 1.0] $REL $ABSPS] verdict]
    }
    set r
} -result {PASS FAIL PASS FAIL}

test lib-3.2 {a small time figure passes within the absolute limit (0.5 ps) past 1 %, and fails just past it} -body {
    set step 1e-7
    set ab [expr {$ABSPS / 1000.0}]
    set r {}
    foreach v [list [expr {0.02 + $ab - $step}] [expr {0.02 + $ab + $step}] [expr {0.02 - $ab + $step}] [expr {0.02 - $ab - $step}]] {
        lappend r [dict get [::ixthal::libcheck::compare_figures [figs1 time $v] [figs1 time 0.02] $REL $ABSPS] verdict]
    }
    set r
} -result {PASS FAIL PASS FAIL}

test lib-3.3 {capacitance and leakage take 1 % on each side, with no absolute allowance} -body {
    set step 1e-7
    set r {}
    foreach {type ref} {cap 0.006 leakage 200.0} {
        foreach f [list [expr {1 + $REL - $step}] [expr {1 + $REL + $step}] [expr {1 - $REL + $step}] [expr {1 - $REL - $step}]] {
            lappend r [dict get [::ixthal::libcheck::compare_figures [figs1 $type [expr {$ref * $f}]] [figs1 $type $ref] $REL $ABSPS] verdict]
        }
    }
    set r
} -result {PASS FAIL PASS FAIL PASS FAIL PASS FAIL}

test lib-3.4 {the largest error reported is the maximum, whichever order the figures come in} -body {
    set reg [dict create a [list time 1.0] b [list time 1.0]]
    set c1 [dict create a [list time 1.003] b [list time 1.007]]
    set c2 [dict create a [list time 1.007] b [list time 1.003]]
    set r1 [::ixthal::libcheck::compare_figures $c1 $reg $REL $ABSPS]
    set r2 [::ixthal::libcheck::compare_figures $c2 $reg $REL $ABSPS]
    list [dict get $r1 worst_key] [format %.4f [dict get $r1 worst_rel]] [dict get $r2 worst_key] [format %.4f [dict get $r2 worst_rel]]
} -result {b 0.0070 a 0.0070}

test lib-3.5 {a figure missing on either side, a changed index and an empty comparison fail} -body {
    set a [dict create x [list time 1.0] y [list time 1.0]]
    set b [dict create x [list time 1.0]]
    set r {}
    lappend r [dict get [::ixthal::libcheck::compare_figures $a $b $REL $ABSPS] verdict]
    lappend r [dict get [::ixthal::libcheck::compare_figures $b $a $REL $ABSPS] verdict]
    lappend r [dict get [::ixthal::libcheck::compare_figures [dict create i [list index {1 2}]] [dict create i [list index {1 2.1}]] $REL $ABSPS] verdict]
    lappend r [dict get [::ixthal::libcheck::compare_figures {} {} $REL $ABSPS] verdict]
} -result {FAIL FAIL FAIL FAIL}

test lib-3.6 {the writer's internal_power: arc tables are the energies less C*VDD^2/2, input-pin tables the energies with and without when; every value is a figure} -body {
    set d [synth_libs [file join $TMP l36]]
    set tree [::ixthal::liberty::read_file [file join $d ixthal_ss_1p08V_125C.lib]]
    set th [lindex [::ixthal::liberty::find_all [lindex [::ixthal::liberty::find_one $tree group library] 3] group cell] 0]
    set fig [::ixthal::liberty::cell_figures $th]
    set vdd [dict get $NUM corners ss vdd]
    set s [lindex $SLEWS 3]
    set l [lindex $LOADS 5]
    # synth_result: internal rise 8 + 4 s + 10 l fJ, fall 6 + 3 s + 10 l; pin rise 1 + 2 s, fall 0.5 + s
    set r {}
    lappend r [expr {abs([lindex [dict get $fig "TH22 B->Z internal_power rise_power 3 5"] 1] - 1e-3 * (8 + 4 * $s + 10 * $l)) < 1e-8}]
    lappend r [expr {abs([lindex [dict get $fig "TH22 A->Z internal_power fall_power 3 5"] 1] - 1e-3 * (6 + 3 * $s + 10 * $l)) < 1e-8}]
    lappend r [expr {abs([lindex [dict get $fig "TH22 A internal_power when=!B&!Z rise_power 0 3"] 1] - 1e-3 * (1 + 2 * $s)) < 1e-8}]
    lappend r [expr {abs([lindex [dict get $fig "TH22 B internal_power default fall_power 0 3"] 1] - 1e-3 * (0.5 + $s)) < 1e-8}]
    set n 0
    dict for {k v} $fig { if {[lindex $v 0] eq "energy"} { incr n } }
    lappend r $n [lindex [dict get $fig "TH22 A->Z internal_power rise_power index_2"] 1]
} -result [list 1 1 1 1 [expr {2 * 2 * 49 + 2 * 2 * 2 * 7}] $LOADS]

test lib-4.1 {regeneration gate: identical libraries pass at every corner} -body {
    set a [synth_libs [file join $TMP l41a]]
    set b [synth_libs [file join $TMP l41b]]
    lassign [run {signoff liberty_check.tcl} regen -committed $a -regen $b] rc out
    list $rc [gates $out]
} -result {0 {{liberty-regen tt PASS} {liberty-regen ss PASS} {liberty-regen ff PASS}}}

test lib-4.2 {regeneration gate: one corner 1.5 % off fails while the others pass} -body {
    set a [synth_libs [file join $TMP l42a] [dict create ss [expr {1 + 1.5 * $REL}]]]
    set b [synth_libs [file join $TMP l42b]]
    lassign [run {signoff liberty_check.tcl} regen -committed $a -regen $b] rc out
    list $rc [gates $out]
} -result {1 {{liberty-regen tt PASS} {liberty-regen ss FAIL} {liberty-regen ff PASS}}}

test lib-4.2b {regeneration gate: one rise_power value 1.5 % off at one corner, or an internal_power group missing, fails that corner while the others pass} -body {
    set b [synth_libs [file join $TMP l42d]]
    set a [synth_libs [file join $TMP l42c]]
    set p [file join $a ixthal_ss_1p08V_125C.lib]
    set t [rfile $p]
    set i [string first "rise_power (ixthal_power_7x7)" $t]
    set v [string first "values ( \\" $t $i]
    regexp -start $v -indices {"([-0-9.e]+),} $t -> span
    set x [string range $t {*}$span]
    wfile $p [string replace $t {*}$span [expr {$x * (1 + 1.5 * $REL)}]]
    lassign [run {signoff liberty_check.tcl} regen -committed $a -regen $b] rc1 out1
    set a2 [synth_libs [file join $TMP l42e]]
    set p [file join $a2 ixthal_ff_1p32V_m40C.lib]
    set t [rfile $p]
    set i [string first "      internal_power () \{\n        related_pin : \"A\";" $t]
    set j [string first "      internal_power () \{" $t [expr {$i + 10}]]
    wfile $p [string replace $t $i [expr {$j - 1}] ""]
    lassign [run {signoff liberty_check.tcl} regen -committed $a2 -regen $b] rc2 out2
    list $rc1 [gates $out1] [string match "*A->Z internal_power rise_power 0 0*" $out1] $rc2 [gates $out2] \
        [string match "*TH22 A->Z internal_power *: not in the committed library*" $out2]
} -result {1 {{liberty-regen tt PASS} {liberty-regen ss FAIL} {liberty-regen ff PASS}} 1 1 {{liberty-regen tt PASS} {liberty-regen ss PASS} {liberty-regen ff FAIL}} 1}

test lib-4.3 {regeneration gate: a missing, a truncated and a garbled committed library each fail} -body {
    set a [synth_libs [file join $TMP l43a]]
    set b [synth_libs [file join $TMP l43b]]
    file delete [file join $a ixthal_tt_1p20V_27C.lib]
    set p [file join $a ixthal_ss_1p08V_125C.lib]
    wfile $p [string range [rfile $p] 0 3000]
    set p [file join $a ixthal_ff_1p32V_m40C.lib]
    wfile $p [string map {"nom_process : 1;" "nom_process = 1;"} [rfile $p]]
    lassign [run {signoff liberty_check.tcl} regen -committed $a -regen $b] rc out
    list $rc [gates $out]
} -result {1 {{liberty-regen tt FAIL} {liberty-regen ss FAIL} {liberty-regen ff FAIL}}}

# ---------------------------------------------------------------------------------------------
# Re-simulation comparison (synthetic bench figures)
proc resim_case {f {small 0} {slew 0.25} {abs_off 0}} {
    set d [synth_libs [file join $::TMP rc]]
    set lib [::ixthal::liberty::find_one [::ixthal::liberty::read_file [file join $d ixthal_tt_1p20V_27C.lib]] group library]
    set cg [lindex [::ixthal::liberty::find_all [lindex $lib 3] group cell] 0]
    set load 0.0519
    set sim [dict create slew_rise $slew slew_fall $slew]
    foreach {k kind} {delay_rise cell_rise trans_rise rise_transition delay_fall cell_fall trans_fall fall_transition} {
        set v [::ixthal::liberty::interp [::ixthal::liberty::arc_table $cg Z A $kind] $slew $load]
        dict set sim $k [expr {$v * $f + $abs_off}]
    }
    set rel [dict get $::LI resim_rel_max]
    set ab [dict get $::LI resim_abs_ps_max]
    lindex [::ixthal::libcheck::resim_compare $cg Z A $sim $load [lindex $::SLEWS 2] [lindex $::SLEWS 3] $rel $ab] 0
}

test lib-5.1 {re-simulation: 5 % plus one step off fails, within passes, too high and too low} -body {
    set rel [dict get $LI resim_rel_max]
    set step 1e-7
    list [resim_case [expr {1 + $rel - $step}]] [resim_case [expr {1 + $rel + $step}]] \
        [resim_case [expr {1 - $rel + $step}]] [resim_case [expr {1 - $rel - $step}]]
} -result {1 0 1 0}

test lib-5.2 {re-simulation: an input slew on a grid slew or outside its grid interval fails} -body {
    list [resim_case 1.0 0 0.25] [resim_case 1.0 0 [lindex $SLEWS 2]] [resim_case 1.0 0 [lindex $SLEWS 3]] \
        [resim_case 1.0 0 0.5] [resim_case 1.0 0 0.1]
} -result {1 0 0 0 0}

test lib-5.3 {re-simulation: a value 2 ps off passes where 5 % is smaller, 2 ps plus a step fails} -body {
    # make the tables small: scale every value so that 5 % is below 2 ps
    set ab [expr {[dict get $LI resim_abs_ps_max] / 1000.0}]
    set tab [dict create index_1 $SLEWS index_2 $LOADS values [lmap s $SLEWS {lmap l $LOADS {expr {0.01}}}]]
    set cellt "cell (S) \{ pin (Z) \{ timing () \{ related_pin : \"A\";"
    foreach k {cell_rise rise_transition cell_fall fall_transition} {
        append cellt [::ixthal::libw::matrix 0 $k T $SLEWS $LOADS [dict get $tab values]]
    }
    append cellt "\} \} \}"
    set cg [lindex [::ixthal::liberty::parse_text $cellt] 0]
    set r {}
    foreach off [list [expr {$ab - 1e-7}] [expr {$ab + 1e-7}] [expr {-$ab + 1e-7}] [expr {-$ab - 1e-7}]] {
        set sim [dict create slew_rise 0.25 slew_fall 0.25]
        foreach k {delay_rise trans_rise delay_fall trans_fall} { dict set sim $k [expr {0.01 + $off}] }
        lappend r [lindex [::ixthal::libcheck::resim_compare $cg Z A $sim 0.0519 [lindex $SLEWS 2] [lindex $SLEWS 3] [dict get $LI resim_rel_max] [dict get $LI resim_abs_ps_max]] 0]
    }
    set r
} -result {1 0 1 0}

# ---------------------------------------------------------------------------------------------
# Re-simulation with ngspice on the committed library, and the 'Liberty delay halved' fault
proc lib_netlist {libpath} {
    if {![regexp {TH22 characterised from (\S+)\.} [rfile $libpath] -> n]} { error "no netlist line in $libpath" }
    return [file join $::ROOT $n]
}
proc halve_cell_rise {src dst rel} {
    # halve every value of the TH22 Z timing group related to $rel, table cell_rise
    set t [rfile $src]
    set a [string first "related_pin : \"$rel\"" $t]
    set b [string first "cell_rise" $t $a]
    set v [string first "values (" $t $b]
    set e [string first ");" $t $v]
    set blk [string range $t $v $e]
    set nb [regsub -all {[0-9]+\.[0-9]+(?:e-?[0-9]+)?} $blk {[expr {\0 / 2.0}]}]
    wfile $dst "[string range $t 0 [expr {$v - 1}]][subst -nobackslashes -novariables $nb][string range $t [expr {$e + 1}] end]"
}

test lib-6.1 {re-simulation of the committed tt library passes; a copy with one cell_rise table halved fails} -body {
    set lib [file join $ROOT lib ixthal_tt_1p20V_27C.lib]
    set net [lib_netlist $lib]
    lassign [run {signoff liberty_check.tcl} resim -lib [file join $ROOT lib] -netlist $net -corners tt -out [file join $TMP r61a]] rc1 out1
    set d [file join $TMP r61lib]
    file mkdir $d
    halve_cell_rise $lib [file join $d ixthal_tt_1p20V_27C.lib] A
    lassign [run {signoff liberty_check.tcl} resim -lib $d -netlist $net -corners tt -out [file join $TMP r61b]] rc2 out2
    list $rc1 [gates $out1] $rc2 [gates $out2] [string match "*cell_rise * PAST LIMIT*" $out2]
} -result {0 {{liberty-resim TH22/tt PASS}} 1 {{liberty-resim TH22/tt FAIL}} 1}

test lib-6.2 {re-simulation with a missing netlist or a missing library fails} -body {
    lassign [run {signoff liberty_check.tcl} resim -lib [file join $ROOT lib] -netlist [file join $TMP none.spice] -corners tt -out [file join $TMP r62a]] rc1 out1
    lassign [run {signoff liberty_check.tcl} resim -lib [file join $TMP nolib] -netlist [file join $ROOT cells TH22 TH22.cdl] -corners tt -out [file join $TMP r62b]] rc2 out2
    list $rc1 [gates $out1] $rc2 [gates $out2]
} -result {1 {{liberty-resim TH22/tt FAIL}} 1 {{liberty-resim TH22/tt FAIL}}}

# ---------------------------------------------------------------------------------------------
# OpenSTA
test lib-7.1 {OpenSTA reads the written libraries and times the arcs to the table values} -body {
    set d [synth_libs [file join $TMP l71]]
    lassign [run {signoff liberty_check.tcl} sta -lib $d -out [file join $TMP s71]] rc out
    list $rc [gates $out]
} -result {0 {{liberty-sta tt PASS} {liberty-sta ss PASS} {liberty-sta ff PASS}}}

test lib-7.2 {OpenSTA: a library with a syntax error, a missing library and a missing sta each fail} -body {
    set d [synth_libs [file join $TMP l72]]
    set p [file join $d ixthal_ss_1p08V_125C.lib]
    wfile $p [string map {"area : 38.7072;" "area : 38.7072"} [rfile $p]]
    file delete [file join $d ixthal_ff_1p32V_m40C.lib]
    lassign [run {signoff liberty_check.tcl} sta -lib $d -out [file join $TMP s72]] rc1 out1
    lassign [run {signoff liberty_check.tcl} -env [list IXTHAL_STA [file join $TMP no-sta]] sta -lib [synth_libs [file join $TMP l72b]] -out [file join $TMP s72b]] rc2 out2
    list $rc1 [gates $out1] $rc2 [gates $out2]
} -result {1 {{liberty-sta tt PASS} {liberty-sta ss FAIL} {liberty-sta ff FAIL}} 1 {{liberty-sta tt FAIL} {liberty-sta ss FAIL} {liberty-sta ff FAIL}}}

test lib-7.3 {sta output lines starting with Warning or Error are problems; the arc delay line parses} -body {
    set t "Warning: x.lib line 3, unknown attribute\n   0.241542    0.241542 ^ u1/Z (TH22)\nError: bad\nfine\n"
    list [llength [::ixthal::libcheck::sta_problems $t]] [::ixthal::libcheck::sta_arc_delay $t u1 Z TH22]
} -result {2 {{0.241542 ^}}}

cleanupTests
