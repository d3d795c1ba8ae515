# Ixthal test cases: generated weighted threshold functions of up to four inputs.
#
# Writes tests/cases/functions/functions.json (committed). Fixed seed, own linear congruential
# generator (so the list does not depend on the Tcl version's rand()), fixed order.
# Each function: 2 to 4 inputs, weights 1..3, threshold between the largest weight and the sum of
# weights (so thgen accepts it). Kept only when every input changes f for some input vector (no input
# that f ignores) and its truth table (inputs in the order A B C D) differs from every function kept
# before. One-input functions (a buffer, no hysteresis) are not generated.
#
# Usage: tclsh netlist/gencases.tcl [-out FILE] [-seed N] [-count N]
#        (default: -out tests/cases/functions/functions.json -seed 20260402 -count 40)
# Procs: ::ixthal::gencases::generate count seed ?attempts? -> list of dicts; ::ixthal::gencases::json list -> text

set ::env(PDK) ihp-sg13g2
package require cmdline
source [file join [file dirname [file normalize [info script]]] thfunc.tcl]

namespace eval ::ixthal::gencases {
    variable state 1
    # attempts allowed per function asked for (a count limit, not a time limit)
    variable attempts_per_case 250
}

proc ::ixthal::gencases::rnd {k} {
    variable state
    set state [expr {(1103515245 * $state + 12345) % 2147483648}]
    return [expr {($state >> 8) % $k}]
}

proc ::ixthal::gencases::truth {m weights} {
    set t {}
    foreach v [::ixthal::thfunc::vectors [llength $weights]] {
        append t [::ixthal::thfunc::eval $m $weights $v]
    }
    return $t
}

proc ::ixthal::gencases::all_relevant {m weights} {
    set n [llength $weights]
    for {set i 0} {$i < $n} {incr i} {
        set rel 0
        foreach v [::ixthal::thfunc::vectors $n] {
            set u [lreplace $v $i $i [expr {1 - [lindex $v $i]}]]
            if {[::ixthal::thfunc::eval $m $weights $v] != [::ixthal::thfunc::eval $m $weights $u]} {
                set rel 1
                break
            }
        }
        if {!$rel} { return 0 }
    }
    return 1
}

proc ::ixthal::gencases::generate {count seed {attempts {}}} {
    variable state
    variable attempts_per_case
    if {$attempts eq {}} { set attempts [expr {$count * $attempts_per_case}] }
    set state $seed
    set out {}
    set seen {}
    set tries 0
    while {[llength $out] < $count} {
        if {[incr tries] > $attempts} {
            error "gencases: only [llength $out] distinct functions after $tries attempts (seed $seed)"
        }
        set n [expr {2 + [rnd 3]}]
        set ws {}
        for {set i 0} {$i < $n} {incr i} { lappend ws [expr {1 + [rnd 3]}] }
        set wmax [tcl::mathfunc::max {*}$ws]
        set sum [tcl::mathop::+ {*}$ws]
        set m [expr {$wmax + [rnd [expr {$sum - $wmax + 1}]]}]
        if {[catch {::ixthal::thfunc::check $m $ws}]} { continue }
        if {![all_relevant $m $ws]} { continue }
        set t [truth $m $ws]
        if {[dict exists $seen $t]} { continue }
        dict set seen $t 1
        set id [format TC%02d [expr {[llength $out] + 1}]]
        lappend out [dict create id $id name $id class [::ixthal::thfunc::name $m $ws] \
            m $m weights $ws inputs [lrange {A B C D} 0 [expr {$n - 1}]] output Z sizing default \
            form [::ixthal::thfunc::text [::ixthal::thfunc::sp $m $ws [lrange {A B C D} 0 [expr {$n - 1}]]]] \
            truth $t]
    }
    return $out
}

proc ::ixthal::gencases::json {cases seed} {
    set lines {}
    lappend lines "\{"
    lappend lines "  \"generator\": \"netlist/gencases.tcl\","
    lappend lines "  \"seed\": $seed,"
    lappend lines "  \"count\": [llength $cases],"
    lappend lines "  \"note\": \"truth: f for input vectors 0..2^n-1, first input most significant\","
    lappend lines "  \"functions\": \["
    set k 0
    foreach c $cases {
        incr k
        set q {}
        foreach i [dict get $c inputs] { lappend q "\"$i\"" }
        set s "    \{\"id\": \"[dict get $c id]\", \"name\": \"[dict get $c name]\", \"class\": \"[dict get $c class]\",\
\"m\": [dict get $c m], \"weights\": \[[join [dict get $c weights] {, }]\], \"inputs\": \[[join $q {, }]\],\
\"output\": \"[dict get $c output]\", \"sizing\": \"[dict get $c sizing]\", \"form\": \"[dict get $c form]\",\
\"truth\": \"[dict get $c truth]\"\}"
        if {$k < [llength $cases]} { append s , }
        lappend lines $s
    }
    lappend lines "  \]"
    lappend lines "\}"
    return "[join $lines \n]\n"
}

proc ::ixthal::gencases::main {argv} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set opts [list \
        [list out.arg [file join $root tests cases functions functions.json] "file to write"] \
        {seed.arg 20260402 "seed"} \
        {count.arg 40 "number of functions"}]
    if {[catch {::cmdline::getoptions argv $opts "tclsh gencases.tcl \[-out F\] \[-seed N\] \[-count N\]"} o]} {
        error "gencases: bad command line\n$o"
    }
    foreach k {seed count} {
        if {![regexp {^[0-9]+$} [dict get $o $k]]} { error "gencases: -$k '[dict get $o $k]' is not a whole number" }
    }
    set cases [generate [dict get $o count] [dict get $o seed]]
    set out [dict get $o out]
    file mkdir [file dirname $out]
    set f [open $out w]
    fconfigure $f -translation lf
    puts -nonewline $f [json $cases [dict get $o seed]]
    close $f
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::ixthal::gencases::main $::argv} msg]} {
        puts stderr $msg
        exit 1
    }
    exit 0
}
