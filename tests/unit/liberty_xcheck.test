# Tests of the Liberty cross-check of pin capacitance and leakage (signoff/liberty_xcheck.tcl, reached
# as `signoff/liberty_check.tcl xcheck`). Run: tclsh tests/unit/liberty_xcheck.test
# Most cases judge synthetic Liberty text against synthetic bench results (no tool run). The gate
# runs on a missing Liberty, a missing netlist, ngspice missing from PATH and a stand-in ngspice that
# prints an unparsable line end before or at the first ngspice call. One case runs the real benches
# at tt on the extracted TH22 (build/TH22/ext/TH22.pex.spice, from `make all`) against the
# committed lib/ixthal_tt_1p20V_27C.lib and altered copies of it (about 4 s).
package require tcltest
namespace import ::tcltest::*

set ROOT [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set TMP [file join $ROOT build tests liberty_xcheck]
file delete -force $TMP
file mkdir $TMP
set TCLSH [info nameofexecutable]
set ::env(PDK) ihp-sg13g2

source [file join $ROOT signoff liberty_check.tcl]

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
# Run a script of the repository with some environment variables changed; returns {rc output}.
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

set NUM [::ixthal::xcheck::numbers]
set LIM [::ixthal::xcheck::limits $NUM]
set CREL [dict get $LIM cap_rel]
set SREL [dict get $LIM cap_state_rel]
set LREL [dict get $LIM leak_rel]
set LABS [dict get $LIM leak_abs_pw]
set FN [dict create name TH22 inputs {A B} output Z m 2 weights {1 1}]
set STEP 1e-6
set DABS [dict get $LIM cap_diff_abs_pf]
# The cases below that move one of rise or fall alone judge with the rise-minus-fall term widened
# (LIMW), so that they show the term they are about; xc-1.14 to xc-1.17 judge that term itself with LIM.
set LIMW [dict replace $LIM cap_diff_abs_pf 1.0]

# ---------------------------------------------------------------------------------------------
# Synthetic data. Pin figures: dict pin -> {rise fall rise_range fall_range capacitance} (pF);
# leakage: dict when -> pW; text in the project's Liberty units.
proc base_pins {} {
    dict create \
        A [dict create rise 0.008 fall 0.006 rise_range {0.006 0.010} fall_range {0.0045 0.0075} capacitance 0.007] \
        B [dict create rise 0.008 fall 0.008 rise_range {0.007 0.009} fall_range {0.007 0.009} capacitance 0.008]
}
proc base_leak {} {
    dict create !A&!B&!Z 190.0 !A&B&!Z 180.0 !A&B&Z 182.0 A&!B&!Z 164.0 A&!B&Z 213.0 A&B&Z 144.0
}
proc mean_leak {leak} {
    set s 0.0
    dict for {w v} $leak { set s [expr {$s + $v}] }
    return [expr {$s / [dict size $leak]}]
}
proc lib_text {pins leak {cell_leak {}} {cell TH22}} {
    if {$cell_leak eq {}} { set cell_leak [mean_leak $leak] }
    set t "library (xl) \{\n  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n  current_unit : \"1uA\";\n"
    append t "  leakage_power_unit : \"1pW\";\n  capacitive_load_unit (1,pf);\n"
    append t "  cell ($cell) \{\n    area : 38.7;\n    cell_leakage_power : $cell_leak;\n"
    dict for {w v} $leak { append t "    leakage_power () \{\n      value : $v;\n      when : \"$w\";\n    \}\n" }
    dict for {p d} $pins {
        append t "    pin ($p) \{\n      direction : \"input\";\n      capacitance : [dict get $d capacitance];\n"
        foreach e {rise fall} {
            append t "      ${e}_capacitance : [dict get $d $e];\n"
            append t "      ${e}_capacitance_range ([join [dict get $d ${e}_range] {, }]);\n"
        }
        append t "    \}\n"
    }
    append t "    pin (Z) \{\n      direction : \"output\";\n      state_function : \"IQ\";\n    \}\n  \}\n\}\n"
    return $t
}
proc lib_of {pins leak {cell_leak {}}} {
    set p [wfile [file join $::TMP lib_of.lib] [lib_text $pins $leak $cell_leak]]
    return [::ixthal::xcheck::lib_cell $p TH22]
}
# Bench results matching base_pins/base_leak exactly: switching-state capacitances per slew with the
# Liberty's mean, least and greatest; AC states inside the ranges; every combination's power.
proc base_sim {} {
    set caps {}
    foreach {pin edge st vals} {
        A rise B=1,Z=0 {0.006 0.007 0.008 0.009 0.010}
        A fall B=0,Z=1 {0.0045 0.0055 0.006 0.0065 0.0075}
        B rise A=1,Z=0 {0.007 0.0075 0.008 0.0085 0.009}
        B fall A=0,Z=1 {0.007 0.0075 0.008 0.0085 0.009}
    } { lappend caps [dict create pin $pin edge $edge state $st switch 1 caps $vals] }
    foreach {pin edge st c} {
        A rise B=0,Z=0 0.007 A rise B=1,Z=1 0.0065 A fall B=0,Z=0 0.007 A fall B=1,Z=1 0.0065
        B rise A=0,Z=0 0.0075 B rise A=1,Z=1 0.0072 B fall A=0,Z=0 0.0075 B fall A=1,Z=1 0.0072
    } { lappend caps [dict create pin $pin edge $edge state $st switch 0 cap $c] }
    set leak {}
    set pw [base_leak]
    foreach a {0 1} {
        foreach b {0 1} {
            foreach z {0 1} {
                set w [::ixthal::xcheck::when_text [::ixthal::xcheck::when_of [dict create A $a B $b] Z $z]]
                set held [dict exists $pw $w]
                lappend leak [dict create vec [dict create A $a B $b] z $z held $held power_pw [expr {$held ? [dict get $pw $w] : 1e6}]]
            }
        }
    }
    return [dict create caps $caps leak $leak]
}
proc judge {pins leak {cell_leak {}} {sim {}} {lim {}}} {
    if {$sim eq {}} { set sim [base_sim] }
    if {$lim eq {}} { set lim $::LIMW }
    return [::ixthal::xcheck::judge [lib_of $pins $leak $cell_leak] $sim $::FN $lim]
}
proc verdict {args} { dict get [judge {*}$args] verdict }
proc setpin {pins pin key val} { dict set pins $pin $key $val; return $pins }
# Change one switching state's measured capacitances (all slews scaled by f).
proc scale_sw {sim pin edge f} {
    set caps {}
    foreach c [dict get $sim caps] {
        if {[dict get $c switch] && [dict get $c pin] eq $pin && [dict get $c edge] eq $edge} {
            dict set c caps [lmap x [dict get $c caps] {expr {$x * $f}}]
        }
        lappend caps $c
    }
    dict set sim caps $caps
    return $sim
}
proc set_ac {sim pin edge st val} {
    set caps {}
    foreach c [dict get $sim caps] {
        if {![dict get $c switch] && [dict get $c pin] eq $pin && [dict get $c edge] eq $edge && [dict get $c state] eq $st} {
            dict set c cap $val
        }
        lappend caps $c
    }
    dict set sim caps $caps
    return $sim
}

# ---------------------------------------------------------------------------------------------
# Judging on synthetic data
test xc-1.1 {matching Liberty and bench figures pass with a zero worst error} -body {
    set r [judge [base_pins] [base_leak]]
    list [dict get $r verdict] [dict get $r nfail] [dict get $r problems] [lindex [dict get $r worst] 1] [dict get $r nitems]
} -result {PASS 0 {} 0.0 37}

test xc-1.2 {a capacitance doubled or halved fails: rise, fall, capacitance, a range end} -body {
    set r {}
    foreach {pin key} {A rise A fall B capacitance B rise} {
        foreach f {2.0 0.5} {
            lappend r [verdict [setpin [base_pins] $pin $key [expr {$f * [dict get [base_pins] $pin $key]}]] [base_leak]]
        }
    }
    foreach f {2.0 0.5} {
        set rr [dict get [base_pins] A rise_range]
        lappend r [verdict [setpin [base_pins] A rise_range [list [lindex $rr 0] [expr {$f * [lindex $rr 1]}]]] [base_leak]]
    }
    set r
} -result {FAIL FAIL FAIL FAIL FAIL FAIL FAIL FAIL FAIL FAIL}

test xc-1.3 {rise and fall capacitance swapped fails (values 33 % apart, more than the limit), ranges too} -body {
    # On the real TH22 rise and fall differ by 1-2 % (less than xcheck_cap_rel_max), so there a swap
    # is within the limit; these numbers are constructed to differ by more.
    set p [base_pins]
    set a [dict get $p A]
    set sw [setpin [setpin $p A rise [dict get $a fall]] A fall [dict get $a rise]]
    set swr [setpin [setpin $p A rise_range [dict get $a fall_range]] A fall_range [dict get $a rise_range]]
    list [expr {abs([dict get $a rise] - [dict get $a fall]) / [dict get $a fall] > $CREL}] \
        [verdict $sw [base_leak]] [verdict $swr [base_leak]]
} -result {1 FAIL FAIL}

test xc-1.4 {a leakage value moved to another state (a swapped when) fails, also for values 1.1 % apart} -body {
    set l [base_leak]
    set r {}
    foreach {a b} {!A&B&!Z A&!B&Z !A&B&!Z !A&B&Z} {
        set x [dict get $l $a]
        lappend r [verdict [base_pins] [dict replace $l $a [dict get $l $b] $b $x]]
    }
    set r
} -result {FAIL FAIL}

test xc-1.5 {cell_leakage_power written as the greatest or least state instead of the mean fails} -body {
    set l [base_leak]
    set v [dict values $l]
    list [verdict [base_pins] $l [tcl::mathfunc::max {*}$v]] [verdict [base_pins] $l [tcl::mathfunc::min {*}$v]] \
        [verdict [base_pins] $l [mean_leak $l]]
} -result {FAIL FAIL PASS}

test xc-1.6 {a capacitance just within the limit passes and just past it fails, too high and too low} -body {
    set r {}
    set m [dict get [base_pins] A rise]
    foreach f [list [expr {1 + $CREL - $STEP}] [expr {1 + $CREL + $STEP}] [expr {1 - $CREL + $STEP}] [expr {1 - $CREL - $STEP}]] {
        lappend r [verdict [setpin [base_pins] A rise [expr {$m * $f}]] [base_leak]]
    }
    # the same on the bench side: the measured switching-state capacitances move, the Liberty stays
    # (its range ends move with the least and greatest, so they are widened here)
    set p [setpin [base_pins] B fall_range {0.001 0.1}]
    foreach f [list [expr {1 / (1 + $CREL - $STEP)}] [expr {1 / (1 + $CREL + $STEP)}] [expr {1 / (1 - $CREL + $STEP)}] [expr {1 / (1 - $CREL - $STEP)}]] {
        set d [judge $p [base_leak] {} [scale_sw [base_sim] B fall $f]]
        set it [lsearch -exact -inline -index 0 [dict get $d items] {B/fall_capacitance[A=0,Z=1]}]
        lappend r [expr {[lindex $it 3] ? "PASS" : "FAIL"}]
    }
    set r
} -result {PASS FAIL PASS FAIL PASS FAIL PASS FAIL}

test xc-1.7 {a range end just within the limit passes and just past it fails, on both ends and sides} -body {
    set r {}
    lassign [dict get [base_pins] A fall_range] lo hi
    foreach f [list [expr {1 + $CREL - $STEP}] [expr {1 + $CREL + $STEP}] [expr {1 - $CREL + $STEP}] [expr {1 - $CREL - $STEP}]] {
        lappend r [verdict [setpin [base_pins] A fall_range [list $lo [expr {$hi * $f}]]] [base_leak]]
    }
    foreach f [list [expr {1 + $CREL - $STEP}] [expr {1 + $CREL + $STEP}] [expr {1 - $CREL + $STEP}] [expr {1 - $CREL - $STEP}]] {
        lappend r [verdict [setpin [base_pins] A fall_range [list [expr {$lo * $f}] $hi]] [base_leak]]
    }
    set r
} -result {PASS FAIL PASS FAIL PASS FAIL PASS FAIL}

test xc-1.8 {a non-switching state's AC capacitance just within the widened range passes, just past fails, above and below} -body {
    lassign [dict get [base_pins] A rise_range] lo hi
    set r {}
    foreach v [list [expr {$hi * (1 + $SREL - $STEP)}] [expr {$hi * (1 + $SREL + $STEP)}] \
                    [expr {$lo * (1 - $SREL + $STEP)}] [expr {$lo * (1 - $SREL - $STEP)}]] {
        lappend r [verdict [base_pins] [base_leak] {} [set_ac [base_sim] A rise B=1,Z=1 $v]]
    }
    set r
} -result {PASS FAIL PASS FAIL}

test xc-1.9 {leakage just within the limit passes and just past it fails, both sides; the absolute floor for a tiny leakage} -body {
    set r {}
    set l [base_leak]
    set v [dict get $l A&!B&Z]
    foreach f [list [expr {1 + $LREL - $STEP / 10}] [expr {1 + $LREL + $STEP / 10}] [expr {1 - $LREL + $STEP / 10}] [expr {1 - $LREL - $STEP / 10}]] {
        set l2 [dict replace $l A&!B&Z [expr {$v * $f}]]
        # cell_leakage_power kept at the bench's mean so that only the state is judged
        lappend r [verdict [base_pins] $l2 [mean_leak $l]]
    }
    # a tiny leakage (its relative limit is below the floor): within the floor passes, past it fails
    set tiny [expr {0.5 * $LABS / $LREL}]
    set sim [base_sim]
    set lk {}
    foreach s [dict get $sim leak] {
        if {[dict get $s held]} { dict set s power_pw $tiny }
        lappend lk $s
    }
    dict set sim leak $lk
    set lt {}
    dict for {w x} $l { dict set lt $w $tiny }
    foreach d [list [expr {$LABS - $STEP}] [expr {$LABS + $STEP}] [expr {-$LABS + $STEP}] [expr {-$LABS - $STEP}]] {
        lappend r [verdict [base_pins] [dict replace $lt A&B&Z [expr {$tiny + $d}]] $tiny $sim]
    }
    set r
} -result {PASS FAIL PASS FAIL PASS FAIL PASS FAIL}

test xc-1.10 {the worst error reported is the largest, whichever order the items come in} -body {
    # capacitance: A rise 1 % off, B rise 3 % off, then the other way round (everything else exact)
    set r {}
    foreach {fa fb} {1.01 1.03 1.03 1.01} {
        set p [setpin [setpin [base_pins] A rise [expr {0.008 * $fa}]] B rise [expr {0.008 * $fb}]]
        set w [dict get [judge $p [base_leak]] worst]
        lappend r [lindex $w 0] [format %.4f [lindex $w 1]]
    }
    # leakage: two states 0.03 % and 0.06 % off (both within the limit), both orders
    foreach {fa fb} {1.0003 1.0006 1.0006 1.0003} {
        set l [base_leak]
        set l2 [dict replace $l !A&!B&!Z [expr {190.0 * $fa}] A&B&Z [expr {144.0 * $fb}]]
        set w [dict get [judge [base_pins] $l2 [mean_leak $l]] worst]
        lappend r [lindex $w 0] [format %.4f [expr {100 * [lindex $w 1]}]]
    }
    set r
} -result {{B/rise_capacitance[A=1,Z=0]} 0.0300 {A/rise_capacitance[B=1,Z=0]} 0.0300 {leakage_power[A&B&Z]} 0.0600 {leakage_power[!A&!B&!Z]} 0.0600}

test xc-1.11 {the gate line names the worst item by its ratio to its own limit} -body {
    set p [setpin [base_pins] A rise [expr {0.008 * (1 + 0.6 * $CREL)}]]
    set l [dict replace [base_leak] A&B&Z [expr {144.0 * (1 + 0.9 * $LREL)}]]
    set line [::ixthal::xcheck::gate_line tt [judge $p $l [mean_leak [base_leak]]]]
    regexp {^GATE liberty-xcheck tt (PASS|FAIL) worst (\S+) (\S+)} $line -> v what err
    list $v $what
} -result {PASS {leakage_power[A&B&Z]}}

test xc-1.12 {leakage groups: a held state with no group, a group for a state not held, an unparsable when, the cell disagreeing with its function} -body {
    set r {}
    lappend r [verdict [base_pins] [dict remove [base_leak] !A&B&Z]]
    lappend r [verdict [base_pins] [dict merge [base_leak] [dict create A&B&!Z 150.0]]]
    lappend r [catch {lib_of [base_pins] [dict merge [base_leak] [dict create "A|B" 150.0]]} e] [string match "*unparsed when*" $e]
    set sim [base_sim]
    set lk {}
    foreach s [dict get $sim leak] {
        # the bench finds !A&B&!Z not held (the cell would not keep Z low there)
        if {[dict get $s vec] eq {A 0 B 1} && [dict get $s z] == 0} { dict set s held 0 }
        lappend lk $s
    }
    dict set sim leak $lk
    set d [judge [base_pins] [base_leak] {} $sim]
    lappend r [dict get $d verdict] [string match "*does not hold this state*" [dict get $d problems]]
} -result {FAIL FAIL 1 1 FAIL 1}

test xc-1.13 {a pin missing from the Liberty, or no switching state for an edge, fails} -body {
    set r [verdict [dict remove [base_pins] B] [base_leak]]
    set sim [base_sim]
    dict set sim caps [lsearch -all -inline -not -regexp [dict get $sim caps] {pin A edge fall .* switch 1}]
    lappend r [verdict [base_pins] [base_leak] {} $sim]
} -result {FAIL FAIL}

# ---------------------------------------------------------------------------------------------
# Liberty reading
test xc-2.1 {the Liberty's pin capacitances, ranges, leakage groups and cell leakage are read back} -body {
    set l [lib_of [base_pins] [base_leak]]
    list [dict get $l pins A rise_range] [dict get $l pins B capacitance] [dict get $l leakage {A 1 B 0 Z 1}] \
        [format %.4f [dict get $l cell_leakage]] [dict size [dict get $l leakage]]
} -result {{0.006 0.01} 0.008 213.0 178.8333 6}

test xc-2.2 {a missing, empty or truncated Liberty, a missing range, other units, a missing cell, a garbled value each fail to read} -body {
    set r {}
    lappend r [catch {::ixthal::xcheck::lib_cell [file join $TMP none.lib] TH22} e] [string match "*does not exist*" $e]
    lappend r [catch {::ixthal::xcheck::lib_cell [wfile [file join $TMP e.lib] "\n"] TH22} e] [string match "*empty*" $e]
    set t [lib_text [base_pins] [base_leak]]
    lappend r [catch {::ixthal::xcheck::lib_cell [wfile [file join $TMP r.lib] [regsub {rise_capacitance_range \([^)]*\);} $t {}]] TH22} e] \
        [string match "*rise_capacitance_range*" $e]
    lappend r [catch {::ixthal::xcheck::lib_cell [wfile [file join $TMP u.lib] [string map {1pW 1nW} $t]] TH22} e] \
        [string match "*leakage_power_unit*" $e]
    lappend r [catch {::ixthal::xcheck::lib_cell [wfile [file join $TMP c.lib] $t] TH23} e] [string match "*0 cells TH23*" $e]
    # cut after the last leakage group (a whole statement): the groups are left open
    set cut [string first "pin (A)" $t]
    lappend r [catch {::ixthal::xcheck::lib_cell [wfile [file join $TMP t.lib] [string range $t 0 [expr {$cut - 1}]]] TH22} e] \
        [string match "*not closed*" $e]
    lappend r [catch {::ixthal::xcheck::lib_cell [wfile [file join $TMP v.lib] [string map {"value : 213.0;" "value : 2l3.0;"} $t]] TH22} e] \
        [string match "*not a number*" $e]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test xc-2.3 {when strings: canonical form, the writer's order and * for and; garbled ones refused} -body {
    list [::ixthal::xcheck::canon_when {"!A&B&Z"}] [::ixthal::xcheck::canon_when {B*!A * Z}] \
        [catch {::ixthal::xcheck::canon_when "A+B"}] [catch {::ixthal::xcheck::canon_when "!A&!A"}] [catch {::ixthal::xcheck::canon_when ""}]
} -result {{A 0 B 1 Z 1} {A 0 B 1 Z 1} 1 1 1}

# ---------------------------------------------------------------------------------------------
# ngspice output parsing
set CORNER [dict get $NUM corners tt]
set SW {}
foreach st [::ixthal::xcheck::pin_states $FN] { if {[dict get $st switch]} { lappend SW $st } }

test xc-3.1 {relevant states of TH22: for each pin and edge one switching state and two that hold} -body {
    set r {}
    foreach st [::ixthal::xcheck::pin_states $FN] {
        lappend r "[dict get $st pin][dict get $st edge]:[::ixthal::xcheck::state_name $st]:[dict get $st switch]"
    }
    set r
} -result {Arise:B=0,Z=0:0 Arise:B=1,Z=0:1 Arise:B=1,Z=1:0 Afall:B=0,Z=0:0 Afall:B=0,Z=1:1 Afall:B=1,Z=1:0 Brise:A=0,Z=0:0 Brise:A=1,Z=0:1 Brise:A=1,Z=1:0 Bfall:A=0,Z=0:0 Bfall:A=0,Z=1:1 Bfall:A=1,Z=1:0}

proc ramp_text {args} {
    # good output of the ramp deck for the four switching states at every load and slew, then edits:
    # {load slew state} field value; ::RAMP_LOADQ (if set) scales the charge at each load index
    set vdd 1.2
    set lines {}
    set k 0
    foreach st $::SW {
        for {set i 0} {$i < 7} {incr i} {
            for {set j 0} {$j < 7} {incr j} {
                set f [expr {[info exists ::RAMP_LOADQ] ? [lindex $::RAMP_LOADQ $i] : 1.0}]
                set q [expr {([dict get $st edge] eq "rise" ? 1 : -1) * 5e-15 * $f}]
                set z0 [expr {[dict get $st z] * $vdd}]
                dict set lines "$i $j $k" [list $q $z0 [expr {$vdd - $z0}]]
            }
        }
        incr k
    }
    foreach {key field val} $args { dict set lines $key [lreplace [dict get $lines $key] $field $field $val] }
    set t "Circuit: ramp\n"
    dict for {key v} $lines { append t "XR $key [join $v]\n" }
    return "${t}XEND\n"
}

test xc-3.2 {ramp output: parsed into pF; an unparsable line, a missing line, no XEND, no switch, a wrong sign each fail} -body {
    set r {}
    set c [::ixthal::xcheck::parse_ramp [ramp_text] $SW $CORNER $NUM]
    lappend r [format %.6f [lindex [dict get $c 0] 0]]
    lappend r [catch {::ixthal::xcheck::parse_ramp [string map {"XR 0 3 1 " "XR 0 3 1 x"} [ramp_text]] $SW $CORNER $NUM} e] [string match "*unparsed line*" $e]
    lappend r [catch {::ixthal::xcheck::parse_ramp [regsub {XR 2 6 3 [^\n]*\n} [ramp_text] {}] $SW $CORNER $NUM} e] [string match "*no result*" $e]
    lappend r [catch {::ixthal::xcheck::parse_ramp [string map {XEND {}} [ramp_text]] $SW $CORNER $NUM} e] [string match "*did not reach the end*" $e]
    lappend r [catch {::ixthal::xcheck::parse_ramp [ramp_text {1 2 0} 2 0.0] $SW $CORNER $NUM} e] [string match "*expected a switch*" $e]
    lappend r [catch {::ixthal::xcheck::parse_ramp [ramp_text {0 2 1} 0 5e-15] $SW $CORNER $NUM} e] [string match "*wrong sign*" $e]
} -result {0.006944 1 1 1 1 1 1 1 1 1 1}

test xc-3.2b {ramp deck: every table load (alter of the load capacitor) times every slew, the run longer at larger loads} -body {
    set sw [list [lindex $SW 0]]
    set t [::ixthal::xcheck::ramp_deck $FN {A B Z VDD VSS} $CORNER $sw $NUM]
    set loads [dict get $NUM liberty loads_pf]
    set r [list [regexp -all {\ntran } $t] [expr {[llength $loads] * [llength [dict get $NUM liberty slews_ns]]}]]
    foreach l $loads { lappend r [regexp "\nalter cl0 [::ixthal::xcheck::g [expr {$l * 1e-12}]]\n" $t] }
    set r
} -result {49 49 1 1 1 1 1 1 1}

test xc-3.2c {the range is taken over every load: an input whose charge falls with the load (an inverter's Miller charge) gives the greatest at the smallest load, the least at the largest} -body {
    set ::RAMP_LOADQ {1.6 1.4 1.2 1.0 0.9 0.85 0.8}
    set c [::ixthal::xcheck::parse_ramp [ramp_text] $SW $CORNER $NUM]
    unset ::RAMP_LOADQ
    set v [dict get $c 0]
    set dv [expr {0.6 * [dict get $CORNER vdd]}]
    list [llength $v] [format %.4f [expr {[tcl::mathfunc::max {*}$v] * $dv / 5e-3}]] [format %.4f [expr {[tcl::mathfunc::min {*}$v] * $dv / 5e-3}]] \
        [format %.4f [expr {[lindex $v 21] * $dv / 5e-3}]]
} -result {49 1.6000 0.8000 1.0000}

test xc-3.3 {AC output: the window average; an output source carrying more than the hold fraction fails} -body {
    set st [list [lindex [::ixthal::xcheck::pin_states $FN] 0]]
    set np [dict get $::ixthal::xcheck::method ac_points]
    set t ""
    for {set j 0} {$j < $np} {incr j} {
        # capacitance rising linearly from 5 fF to 7 fF over the window: mean 6 fF
        append t "XO $j 0 1e-11\nXA $j 0 [expr {5e-15 + 2e-15 * $j / ($np - 1.0)}]\n"
    }
    append t "XEND\n"
    set fight 1e-4
    set r [format %.6f [dict get [::ixthal::xcheck::parse_ac $t $st $CORNER $NUM $fight] 0]]
    set hf [dict get $NUM liberty xcheck_hold_frac]
    lappend r [catch {::ixthal::xcheck::parse_ac [string map {"XO 4 0 1e-11" "XO 4 0 -2e-7"} $t] $st $CORNER $NUM $fight} e] [string match "*does not hold*" $e] \
        [expr {2e-7 > $hf * $fight}]
    lappend r [catch {::ixthal::xcheck::parse_ac [string map {"XA 2 0" "XA 2 0 0"} $t] $st $CORNER $NUM $fight} e] [string match "*unparsed*" $e]
} -result {0.006000 1 1 1 1 1}

test xc-3.4 {leakage output: power is -sum V*I of every source; held where the output source carries little} -body {
    set combos [::ixthal::xcheck::leak_combos $FN]
    set t ""
    set k 0
    foreach c $combos {
        set held [expr {[dict get $c z] in [::ixthal::xcheck::held $FN [dict get $c vec]]}]
        # supply -100 pA, output source 1e-11 A held or 1e-4 A fighting, inputs -10 pA each
        append t "XL $k -1e-10 [expr {$held ? 1e-11 : 1e-4}] -1e-11 -1e-11\n"
        incr k
    }
    append t "XEND\n"
    lassign [::ixthal::xcheck::parse_leak $t $FN $combos $CORNER $NUM] fight res
    set r [list $fight]
    foreach s $res { lappend r [dict get $s held] [format %.2f [dict get $s power_pw]] }
    lappend r [catch {::ixthal::xcheck::parse_leak [string map {"XL 5 -1e-10" "XL 5 -1e-10 7"} $t] $FN $combos $CORNER $NUM} e] [string match "*unparsed*" $e]
} -result {0.0001 1 120.00 0 -119999880.00 1 132.00 1 120.00 1 132.00 1 120.00 0 144.00 1 132.00 1 1}

test xc-3.5 {xcheck_level_frac: an output level just within it of its rail passes, just past fails, at the ramp and at the end, both rails} -body {
    set lf [dict get $NUM liberty xcheck_level_frac]
    set vdd [dict get $CORNER vdd]
    set r {}
    # state 0 is A rise from Z=0: at the ramp Z near 0, at the end near VDD; state 1 (A fall) the reverse
    foreach {key field val} [list {5 2 0} 1 [expr {$lf * $vdd * 0.999}] {5 2 0} 1 [expr {$lf * $vdd * 1.001}] \
                                  {5 2 0} 2 [expr {$vdd - $lf * $vdd * 0.999}] {5 2 0} 2 [expr {$vdd - $lf * $vdd * 1.001}] \
                                  {6 4 1} 1 [expr {$vdd - $lf * $vdd * 0.999}] {6 4 1} 1 [expr {$vdd - $lf * $vdd * 1.001}] \
                                  {6 4 1} 2 [expr {$lf * $vdd * 0.999}] {6 4 1} 2 [expr {$lf * $vdd * 1.001}]] {
        lappend r [catch {::ixthal::xcheck::parse_ramp [ramp_text $key $field $val] $SW $CORNER $NUM}]
    }
    set r
} -result {0 1 0 1 0 1 0 1}

test xc-3.6 {xcheck_hold_frac: an output-source current just within it of the largest passes (held), just past fails (not held), both signs, AC and leakage} -body {
    set hf [dict get $NUM liberty xcheck_hold_frac]
    set fight 1e-4
    set st [list [lindex [::ixthal::xcheck::pin_states $FN] 0]]
    set np [dict get $::ixthal::xcheck::method ac_points]
    set r {}
    foreach i [list [expr {$hf * $fight * 0.999}] [expr {$hf * $fight * 1.001}] [expr {-$hf * $fight * 0.999}] [expr {-$hf * $fight * 1.001}]] {
        set t ""
        for {set j 0} {$j < $np} {incr j} { append t "XO $j 0 [expr {$j == 3 ? $i : 1e-12}]\nXA $j 0 6e-15\n" }
        lappend r [catch {::ixthal::xcheck::parse_ac "${t}XEND\n" $st $CORNER $NUM $fight}]
    }
    # leakage: combination 0 (all low, Z=0) with its output current just within or past hold_frac of the largest (1e-4)
    set combos [::ixthal::xcheck::leak_combos $FN]
    foreach i [list [expr {$hf * 1e-4 * 0.999}] [expr {$hf * 1e-4 * 1.001}]] {
        set t ""
        set k 0
        foreach c $combos {
            set held [expr {[dict get $c z] in [::ixthal::xcheck::held $FN [dict get $c vec]]}]
            append t "XL $k -1e-10 [expr {$k == 0 ? $i : ($held ? 1e-11 : 1e-4)}] -1e-11 -1e-11\n"
            incr k
        }
        lassign [::ixthal::xcheck::parse_leak "${t}XEND\n" $FN $combos $CORNER $NUM] fight res
        lappend r [dict get [lindex $res 0] held]
    }
    set r
} -result {0 1 0 1 1 0}

# ---------------------------------------------------------------------------------------------
# Netlist reading
test xc-4.1 {netlist: continuation lines, $ comments, CDL M-lines, ports; missing file or subcircuit fails} -body {
    set p [wfile [file join $TMP n.spice] "* c\n.SUBCKT TH22 A B\n+ Z VDD VSS\nMN0 Z A VSS VSS sg13_lv_nmos w=0.5u l=0.13u \$ **FLOATING\nC1 A VSS 1f \$ x\n.ENDS\n.end\n"]
    lassign [::ixthal::xcheck::read_netlist $p TH22] text ports
    set r [list $ports [string match "*XMN0 Z A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n*" $text] [string match {*$*} $text] [string match "*.end\n*" $text]]
    lappend r [catch {::ixthal::xcheck::read_netlist [file join $TMP none.spice] TH22} e] [string match "*does not exist*" $e]
    lappend r [catch {::ixthal::xcheck::read_netlist $p TH23} e] [string match "*no complete .subckt TH23*" $e]
    set q [wfile [file join $TMP q.spice] ".subckt TH22 A Z VDD VSS\n.ends\n"]
    lassign [::ixthal::xcheck::read_netlist $q TH22] text ports
    lappend r [catch {::ixthal::xcheck::conn $FN $ports 0} e] [string match "*no port B*" $e]
} -result {{A B Z VDD VSS} 1 0 0 1 1 1 1 1 1}

# ---------------------------------------------------------------------------------------------
# Verdicts over corners
test xc-5.1 {one corner failing while the others pass fails the verdict} -body {
    set corners [dict get $NUM corners]
    set libs {}
    set sims {}
    foreach cn [dict keys $corners] {
        set pins [base_pins]
        if {$cn eq "ss"} { set pins [setpin $pins B fall 0.016] }
        dict set libs $cn [dict create lib [lib_of $pins [base_leak]]]
        dict set sims $cn [dict create sim [base_sim]]
    }
    lassign [::ixthal::xcheck::verdicts $corners $FN $libs $sims $LIM] ok lines
    list $ok [gates [join $lines \n]]
} -result {0 {{liberty-xcheck TH22/tt PASS} {liberty-xcheck TH22/ss FAIL} {liberty-xcheck TH22/ff PASS}}}

test xc-5.2 {a corner whose bench or Liberty failed, or has no result, is a FAIL naming the reason} -body {
    set corners [dict get $NUM corners]
    set libs [dict create tt [dict create lib [lib_of [base_pins] [base_leak]]] ss [dict create error "liberty: gone"] \
        ff [dict create lib [lib_of [base_pins] [base_leak]]]]
    set sims [dict create tt [dict create error "xcheck: ngspice stopped"] ss [dict create sim [base_sim]]]
    lassign [::ixthal::xcheck::verdicts $corners $FN $libs $sims $LIM] ok lines
    list $ok [lmap l $lines {regexp -inline {FAIL .*$} $l}]
} -result {0 {{{FAIL xcheck: ngspice stopped}} {{FAIL liberty: gone}} {{FAIL xcheck: no sim result for corner ff}}}}

test xc-1.14 {a capacitance range written greatest first fails (rise, fall; pin A, pin B); equal ends pass the order} -body {
    set r {}
    foreach {pin e} {A rise A fall B rise B fall} {
        set p [base_pins]
        set d [judge [setpin $p $pin ${e}_range [lreverse [dict get $p $pin ${e}_range]]] [base_leak] {} {} $LIM]
        lappend r [dict get $d verdict] [llength [lsearch -all -glob [dict get $d problems] "$pin ${e}_capacitance_range *greater than its second*"]]
    }
    set d [judge [base_pins] [base_leak] {} {} $LIM]
    lappend r [dict get $d verdict] [dict get $d problems]
} -result {FAIL 1 FAIL 1 FAIL 1 FAIL 1 PASS {}}

test xc-1.15 {rise minus fall (capacitance, least range end) just within the limit passes, just past fails, both sides, one pin failing alone} -body {
    set r {}
    foreach {key idx} {rise {} rise_range 0} {
        foreach d [list [expr {$DABS - $STEP * 0.001}] [expr {$DABS + $STEP * 0.001}] [expr {-$DABS + $STEP * 0.001}] [expr {-$DABS - $STEP * 0.001}]] {
            set p [base_pins]
            if {$idx eq {}} {
                set p [setpin $p B $key [expr {[dict get $p B $key] + $d}]]
            } else {
                set p [setpin $p B $key [lreplace [dict get $p B $key] 0 0 [expr {[lindex [dict get $p B $key] 0] + $d}]]]
            }
            set res [judge $p [base_leak] {} {} $LIM]
            set bad [lmap it [dict get $res items] {expr {[lindex $it 3] ? [continue] : [lindex $it 0]}}]
            lappend r [dict get $res verdict] $bad
        }
    }
    set r
} -result {PASS {} FAIL B/rise-fall_capacitance PASS {} FAIL B/rise-fall_capacitance PASS {} FAIL B/rise-fall_capacitance_range.min PASS {} FAIL B/rise-fall_capacitance_range.min}

test xc-1.16 {rise and fall ranges swapped where they are 3 % apart (within xcheck_cap_rel_max) fail on rise minus fall} -body {
    # the committed tt figures of TH22 pin A
    set p [dict create A [dict create rise 0.00882878 fall 0.00835659 rise_range {0.00596592 0.0111276} fall_range {0.00577621 0.0110431} capacitance 0.00859268] \
        B [dict get [base_pins] B]]
    set caps {}
    foreach c [dict get [base_sim] caps] {
        if {[dict get $c pin] eq "A" && [dict get $c switch]} {
            set e [dict get $c edge]
            lassign [dict get $p A ${e}_range] lo hi
            dict set c caps [list $lo [expr {(4 * [dict get $p A $e] - $lo - $hi) / 2.0}] [expr {(4 * [dict get $p A $e] - $lo - $hi) / 2.0}] $hi]
        }
        if {[dict get $c pin] eq "A" && ![dict get $c switch]} { dict set c cap 0.008 }
        lappend caps $c
    }
    set sim [dict replace [base_sim] caps $caps]
    set ok [dict get [judge $p [base_leak] {} $sim $LIM] verdict]
    set sw [setpin [setpin $p A rise_range [dict get $p A fall_range]] A fall_range [dict get $p A rise_range]]
    set res [judge $sw [base_leak] {} $sim $LIM]
    set relbad [lmap it [dict get $res items] {expr {[lindex $it 3] || [string match *rise-fall* [lindex $it 0]] ? [continue] : [lindex $it 0]}}]
    set dbad [lmap it [dict get $res items] {expr {[lindex $it 3] ? [continue] : [lindex $it 0]}}]
    list $ok [dict get $res verdict] $relbad $dbad
} -result {PASS FAIL {} A/rise-fall_capacitance_range.min}

test xc-1.17 {the bench's least and greatest of a switching state are the same whichever order the slews come in} -body {
    set r {}
    foreach order {keep reverse} {
        set caps {}
        foreach c [dict get [base_sim] caps] {
            if {[dict get $c switch] && $order eq "reverse"} { dict set c caps [lreverse [dict get $c caps]] }
            lappend caps $c
        }
        set res [judge [base_pins] [base_leak] {} [dict replace [base_sim] caps $caps] $LIM]
        lappend r [dict get $res verdict] [expr {abs([lindex [dict get $res worst] 1]) < 1e-12}]
        # a Liberty least end above the measured least by 1.2 limits fails in either order
        set p [setpin [base_pins] A rise_range [list [expr {0.006 * (1 + 1.2 * $CREL)}] 0.010]]
        lappend r [dict get [judge $p [base_leak] {} [dict replace [base_sim] caps $caps]] verdict]
    }
    set r
} -result {PASS 1 FAIL PASS 1 FAIL}

# ---------------------------------------------------------------------------------------------
# The gate as make runs it (signoff/liberty_check.tcl xcheck): inputs removed or garbled
set NET [file join $ROOT build TH22 ext TH22.pex.spice]
set LIB [file join $ROOT lib]
# PATH without any folder that holds an ngspice (sh, the shell the bench starts ngspice with, stays)
set NOSPICE [join [lmap d [split $::env(PATH) :] {expr {[file exists [file join $d ngspice]] ? [continue] : $d}}] :]

test xc-6.1 {a missing Liberty fails every corner (nothing is simulated)} -body {
    file mkdir [file join $TMP nolib]
    lassign [run {signoff liberty_check.tcl} xcheck -lib [file join $TMP nolib] -netlist $NET -out [file join $TMP g61]] rc out
    list $rc [gates $out] [llength [regexp -all -inline {does not exist} $out]]
} -result {1 {{liberty-xcheck TH22/tt FAIL} {liberty-xcheck TH22/ss FAIL} {liberty-xcheck TH22/ff FAIL}} 3}

test xc-6.2 {a missing netlist fails every corner} -body {
    lassign [run {signoff liberty_check.tcl} xcheck -lib $LIB -netlist [file join $TMP none.spice] -out [file join $TMP g62]] rc out
    list $rc [gates $out] [llength [regexp -all -inline {netlist \S+ does not exist} $out]]
} -result {1 {{liberty-xcheck TH22/tt FAIL} {liberty-xcheck TH22/ss FAIL} {liberty-xcheck TH22/ff FAIL}} 3}

test xc-6.3 {ngspice missing from PATH fails} -body {
    set p [wfile [file join $TMP n63.spice] ".subckt TH22 A B Z VDD VSS\nC1 A VSS 1f\n.ends\n"]
    lassign [run {signoff liberty_check.tcl} -env [list PATH $NOSPICE] xcheck -lib $LIB -netlist $p \
        -out [file join $TMP g63]] rc out
    list $rc [gates $out] [llength [regexp -all -inline {ngspice is not on PATH} $out]]
} -result {1 {{liberty-xcheck TH22/tt FAIL} {liberty-xcheck TH22/ss FAIL} {liberty-xcheck TH22/ff FAIL}} 3}

test xc-6.4 {an ngspice that prints an unparsable result line fails} -body {
    set bin [file join $TMP fakebin]
    wfile [file join $bin ngspice] "#!/bin/sh\necho 'XR 0 0 0 4.1e-15 zero 1.2'\necho 'XL 0 -1e-10 l 0 0'\necho 'XO 0 0 1e-11 o'\necho 'XA 0 0 6e-15 7'\necho XEND\n"
    file attributes [file join $bin ngspice] -permissions 0755
    set p [wfile [file join $TMP n64.spice] ".subckt TH22 A B Z VDD VSS\nC1 A VSS 1f\n.ends\n"]
    lassign [run {signoff liberty_check.tcl} -env [list PATH $bin:$NOSPICE] xcheck -lib $LIB -netlist $p \
        -out [file join $TMP g64]] rc out
    list $rc [gates $out] [llength [regexp -all -inline {unparsed line} $out]]
} -result {1 {{liberty-xcheck TH22/tt FAIL} {liberty-xcheck TH22/ss FAIL} {liberty-xcheck TH22/ff FAIL}} 3}

test xc-6.5 {the removed -corners option is refused; a netlist with another port set fails every corner} -body {
    lassign [run {signoff liberty_check.tcl} xcheck -lib $LIB -netlist $NET -corners tt -out [file join $TMP g65]] rc1 out1
    lassign [run {signoff liberty_xcheck.tcl} -lib $LIB -netlist $NET -corners tt -out [file join $TMP g65]] rc1b out1b
    set p [wfile [file join $TMP n65.spice] ".subckt TH22 A Z VDD VSS\n.ends\n"]
    lassign [run {signoff liberty_check.tcl} xcheck -lib $LIB -netlist $p -out [file join $TMP g65]] rc2 out2
    list $rc1 [string match "*FAIL*unknown option -corners*" $out1] $rc1b [string match "*FAIL*unknown option -corners*" $out1b] \
        $rc2 [gates $out2] [llength [regexp -all -inline {no port B} $out2]]
} -result {1 1 1 1 1 {{liberty-xcheck TH22/tt FAIL} {liberty-xcheck TH22/ss FAIL} {liberty-xcheck TH22/ff FAIL}} 3}

# ---------------------------------------------------------------------------------------------
# The real benches at tt on the extracted TH22 (about 4 s)
test xc-7.1 {real benches at tt: the committed Liberty passes; doubled capacitance, a swapped when, a max for the mean fail} -body {
    if {![file exists $NET]} { error "no extracted netlist $NET (run make all)" }
    set corners [dict create tt [dict get $NUM corners tt]]
    set sims [::ixthal::xcheck::simulate $FN $NET $corners $NUM [file join $TMP real]]
    set lp [file join $LIB ixthal_tt_1p20V_27C.lib]
    set whole [rfile $lp]
    # the edits below act on TH22's cell group only (the library holds other cells before it)
    set c0 [string first "\n  cell (TH22) \{" $whole]
    set c1 [string first "\n  cell (" $whole [expr {$c0 + 1}]]
    if {$c0 < 0} { error "no cell TH22 in $lp" }
    if {$c1 < 0} { set c1 [string length $whole] }
    set head [string range $whole 0 [expr {$c0 - 1}]]
    set text [string range $whole $c0 [expr {$c1 - 1}]]
    set tail [string range $whole $c1 end]
    set r {}
    set cases [list committed $text]
    # A's rise capacitance doubled
    regexp {pin \(A\) \{[^\}]*rise_capacitance : ([0-9.eE+-]+);} $text -> ca
    lappend cases doubled [regsub {(pin \(A\) \{[^\}]*rise_capacitance : )[0-9.eE+-]+;} $text "\\1[expr {2 * $ca}];"]
    # the values of !A&B&!Z and !A&B&Z exchanged (about 1.2 % apart at tt)
    regexp {value : ([0-9.eE+-]+);\s*when : "!A&B&!Z"} $text -> v1
    regexp {value : ([0-9.eE+-]+);\s*when : "!A&B&Z"} $text -> v2
    set sw [string map [list "value : $v1;\n      when : \"!A&B&!Z\"" "value : $v2;\n      when : \"!A&B&!Z\"" \
        "value : $v2;\n      when : \"!A&B&Z\"" "value : $v1;\n      when : \"!A&B&Z\""] $text]
    lappend cases swapped $sw
    # cell_leakage_power written as the greatest state
    set vals [lmap m [regexp -all -inline {value : [0-9.eE+-]+;\s*when} $text] {lindex $m 2}]
    set vals [lmap v $vals {string trimright $v ";"}]
    lappend cases max [regsub {(\n\s*)cell_leakage_power : [0-9.eE+-]+;} $text "\\1cell_leakage_power : [tcl::mathfunc::max {*}$vals];"]
    foreach {name t} $cases {
        set p [wfile [file join $TMP real7 $name ixthal_tt_1p20V_27C.lib] "$head$t$tail"]
        set libs [dict create tt [dict create lib [::ixthal::xcheck::lib_cell $p TH22]]]
        lassign [::ixthal::xcheck::verdicts $corners $FN $libs $sims $LIM] ok lines
        lappend r $name [lindex [gates [join $lines \n]] 0 2]
    }
    lappend r [expr {$sw ne $text}]
} -result {committed PASS doubled FAIL swapped FAIL max FAIL 1}

test xc-7.1 {three inputs: only the characteriser's switching state of a rising edge is held to the value and range ends; another is held to the widened range} -body {
    set f3 [dict create name TH23 inputs {A B C} output Z m 2 weights {1 1 1}]
    list [::ixthal::xcheck::char_state $f3 A rise [dict create others {B 0 C 1}]] \
         [::ixthal::xcheck::char_state $f3 A rise [dict create others {B 1 C 0}]] \
         [::ixthal::xcheck::char_state $f3 C rise [dict create others {A 0 B 1}]] \
         [::ixthal::xcheck::char_state $f3 B fall [dict create others {A 0 C 0}]] \
         [::ixthal::xcheck::char_state $f3 B fall [dict create others {A 1 C 0}]] \
         [::ixthal::xcheck::char_state $f3 A rise [dict create]]
} -result {1 0 1 1 0 1}

cleanupTests
