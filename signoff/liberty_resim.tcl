# Ixthal Liberty re-simulation bench: an independent check of one arc, written apart from the
# characteriser (char/): its own netlist reading, its own driver (an ideal ramp into a two-inverter
# chain; its load set once from a first run, no search) and its own measurement (.meas cards in a
# plain batch deck). One transient drives the arc's input up (the output rises) and, after the
# other inputs have gone low, down again (the output falls); the measured input slews are what the
# table is interpolated at.
package require json

namespace eval ::ixthal::resim {}

# The cell's function from netlist/cells.json; the arc is its first input.
proc ::ixthal::resim::cell_spec {cellname cellsjson} {
    if {![file readable $cellsjson]} { error "resim: cannot read $cellsjson" }
    set f [open $cellsjson r]; set t [read $f]; close $f
    set d [::json::json2dict $t]
    if {![dict exists $d cells $cellname]} { error "resim: $cellsjson has no cell $cellname" }
    set c [dict get $d cells $cellname]
    set inputs [dict get $c inputs]
    set w [dict get $c weights]
    set m [dict get $c m]
    set pin [lindex $inputs 0]
    set wp [lindex $w 0]
    # other inputs high for the rising edge: heaviest first while the sum stays below m
    set others {}
    foreach p [lrange $inputs 1 end] q [lrange $w 1 end] { lappend others [list $p $q] }
    set sum 0
    set high {}
    foreach pq [lsort -integer -decreasing -index 1 $others] {
        lassign $pq p q
        if {$sum + $q < $m} { incr sum $q; lappend high $p }
    }
    if {$sum + $wp < $m} { error "resim: input $pin of $cellname cannot switch the output" }
    return [dict create name $cellname inputs $inputs output [dict get $c output] pin $pin high_for_rise $high]
}

# Own netlist reading: continuation lines joined, CDL M-lines of the kit's MOS subcircuits called
# as X-lines, .end dropped. Returns {text ports}.
proc ::ixthal::resim::dut_text {path subckt} {
    if {![file readable $path]} { error "resim: cannot read netlist $path" }
    set f [open $path r]; set raw [read $f]; close $f
    set out {}
    set ports {}
    foreach l [split [regsub -all {\n\+} [string map {"\r" ""} $raw] { }] \n] {
        set l [string trim $l]
        if {$l eq {} || [string index $l 0] eq "*" || [string equal -nocase $l .end]} continue
        if {[regexp -nocase {^\.option.*\mscale\M} $l]} { error "resim: $path sets .option scale" }
        set l [regsub {\s\$.*$} $l {}]
        if {[regexp -nocase {^m(\S+)(\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_.*)$} $l -> n rest]} { set l "XM$n$rest" }
        if {[regexp -nocase "^\\.subckt\\s+$subckt\\s+(.*)$" $l -> rest]} {
            foreach p $rest { if {[string first = $p] < 0} { lappend ports $p } }
        }
        lappend out $l
    }
    if {$ports eq {}} { error "resim: $path has no .subckt $subckt" }
    return [list "[join $out \n]\n" $ports]
}

# The point of the re-simulation, from the table indices: the load half-way between the two middle
# grid loads, the input slew aimed at half-way between the two middle grid slews. Returns
# {load slew_target slew_lo slew_hi}: the measured slews must fall strictly between slew_lo and
# slew_hi (the neighbouring grid slews), which keeps the point off the grid.
proc ::ixthal::resim::point {numbers} {
    set li [dict get $numbers liberty]
    set loads [dict get $li loads_pf]
    set slews [dict get $li slews_ns]
    set k [expr {[llength $loads] / 2 - 1}]
    set load [expr {([lindex $loads $k] + [lindex $loads [expr {$k + 1}]]) / 2.0}]
    set j [expr {[llength $slews] / 2 - 1}]
    set lo [lindex $slews $j]
    set hi [lindex $slews [expr {$j + 1}]]
    return [list $load [expr {($lo + $hi) / 2.0}] $lo $hi]
}

# Write the bench into dir. Two copies of the cell: R for the rising arc, F for the falling arc,
# each behind its own driver chain (an ideal ramp into two inverters) loaded by cr / cf (pF).
proc ::ixthal::resim::prepare {spec netlist corner numbers dir cr cf} {
    if {![info exists ::env(PDK_ROOT)]} { error "resim: PDK_ROOT is not set" }
    set ::env(PDK) ihp-sg13g2
    set li [dict get $numbers liberty]
    lassign [point $numbers] load
    set vdd [dict get $corner vdd]
    set lo [expr {[dict get $li slew_lower] * $vdd}]
    set hi [expr {[dict get $li slew_upper] * $vdd}]
    set mid [expr {[dict get $li delay_threshold] * $vdd}]
    file mkdir $dir
    set src [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $src]} { error "resim: the kit's .spiceinit is missing" }
    set f [open $src r]; set init [read $f]; close $f
    set f [open [file join $dir .spiceinit] w]; puts $f [string trimright $init]; puts $f "set num_threads=1"; close $f
    set name [dict get $spec name]
    lassign [dut_text $netlist $name] text ports
    set f [open [file join $dir dut.spice] w]; puts -nonewline $f $text; close $f
    set pin [dict get $spec pin]
    set out [dict get $spec output]
    # timeline (ns): others for the rise at 0.5, input up at 1, every other input up at 4,
    # every other input down at 4.5 (the output holds), input down at 5, stop at 10
    set t "* Ixthal re-simulation bench: $name $pin->$out, [dict get $corner models] [dict get $corner vdd] V [dict get $corner temp] C\n"
    append t ".lib cornerMOSlv.lib [dict get $corner models]\n.temp [dict get $corner temp]\n.include dut.spice\n"
    append t "vdd vdd 0 $vdd\n"
    append t "vsrc s0 0 pwl(0 0 1n 0 1.05n $vdd 5n $vdd 5.05n 0)\n"
    foreach p [dict get $spec inputs] {
        if {$p eq $pin} continue
        set up [expr {$p in [dict get $spec high_for_rise] ? 0.5 : 4}]
        append t "v$p in_$p 0 pwl(0 0 ${up}n 0 [expr {$up + 0.02}]n $vdd 4.5n $vdd 4.52n 0)\n"
    }
    foreach x {r f} c [list $cr $cf] {
        append t "xi1n$x s1$x s0 0 0 sg13_lv_nmos w=1.48u l=0.13u ng=2\nxi1p$x s1$x s0 vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2\n"
        append t "xi2n$x dr$x s1$x 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1\nxi2p$x dr$x s1$x vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1\n"
        append t "cdr$x dr$x 0 [format %.6g $c]p\n"
        set conn {}
        foreach p $ports {
            if {$p eq $pin} {
                lappend conn dr$x
            } elseif {$p in [dict get $spec inputs]} {
                lappend conn in_$p
            } elseif {$p eq $out} {
                lappend conn z$x
            } elseif {[string equal -nocase $p VDD]} {
                lappend conn vdd
            } elseif {[string equal -nocase $p VSS]} {
                lappend conn 0
            } else {
                error "resim: port $p of $name is neither an input, the output nor a supply"
            }
        }
        append t "xdut$x [join $conn] $name\n"
        append t "cz$x z$x 0 ${load}p\n"
    }
    append t ".tran 1p 10n\n"
    append t ".meas tran slew_rise trig v(drr) val=$lo rise=1 targ v(drr) val=$hi rise=1\n"
    append t ".meas tran delay_rise trig v(drr) val=$mid rise=1 targ v(zr) val=$mid rise=1\n"
    append t ".meas tran trans_rise trig v(zr) val=$lo rise=1 targ v(zr) val=$hi rise=1\n"
    append t ".meas tran slew_fall trig v(drf) val=$hi fall=1 targ v(drf) val=$lo fall=1\n"
    append t ".meas tran delay_fall trig v(drf) val=$mid fall=1 targ v(zf) val=$mid fall=1\n"
    append t ".meas tran trans_fall trig v(zf) val=$hi fall=1 targ v(zf) val=$lo fall=1\n"
    foreach x {r f} {
        append t ".meas tran z${x}_before_rise find v(z$x) at=0.95n\n"
        append t ".meas tran z${x}_held find v(z$x) at=4.95n\n"
        append t ".meas tran z${x}_end find v(z$x) at=9.95n\n"
    }
    append t ".end\n"
    set f [open [file join $dir resim.cir] w]; puts -nonewline $f $t; close $f
    return [dict create dir $dir vdd $vdd load $load]
}

# Start ngspice on a prepared bench; returns the channel (read it to the end, then close).
proc ::ixthal::resim::start {prep} {
    set exe [auto_execok ngspice]
    if {$exe eq {}} { error "resim: ngspice is not on PATH" }
    return [open [list | sh -c {cd "$1" && exec "$2" -b resim.cir 2>&1} sh [dict get $prep dir] [lindex $exe 0]] r]
}

proc ::ixthal::resim::finish {prep ch} {
    set dir [dict get $prep dir]
    set vdd [dict get $prep vdd]
    set load [dict get $prep load]
    set log [read $ch]
    set rc [catch {close $ch} err]
    set f [open [file join $dir resim.log] w]; puts $f $log; close $f
    if {$rc} { error "resim: ngspice stopped: [string range $log end-300 end]" }
    set got {}
    foreach l [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $l -> k v] && [string is double -strict $v]} { dict set got $k $v }
    }
    set res [dict create load $load]
    foreach k {slew_rise delay_rise trans_rise slew_fall delay_fall trans_fall} {
        if {![dict exists $got $k]} { error "resim: ngspice measured no $k (see [file join $dir resim.log])" }
        dict set res $k [expr {[dict get $got $k] * 1e9}]
    }
    foreach {k want} [list zr_before_rise 0 zr_held 1 zr_end 0 zf_before_rise 0 zf_held 1 zf_end 0] {
        if {![dict exists $got $k]} { error "resim: ngspice measured no $k" }
        set v [dict get $got $k]
        if {($want && $v < 0.9 * $vdd) || (!$want && $v > 0.1 * $vdd)} {
            error "resim: output at $k is $v V, expected [expr {$want ? "high" : "low"}]"
        }
    }
    return $res
}

# Two runs: the first with both driver loads at the point's load, the second with each driver load
# scaled by (aimed slew / measured slew), which brings the input slews near the middle of their
# grid interval. Returns the second run's figures.
proc ::ixthal::resim::run {spec netlist corner numbers dir} {
    lassign [point $numbers] load target
    set p1 [prepare $spec $netlist $corner $numbers [file join $dir 1] $load $load]
    set r1 [finish $p1 [start $p1]]
    set cr [expr {$load * $target / [dict get $r1 slew_rise]}]
    set cf [expr {$load * $target / [dict get $r1 slew_fall]}]
    set p2 [prepare $spec $netlist $corner $numbers [file join $dir 2] $cr $cf]
    return [finish $p2 [start $p2]]
}
