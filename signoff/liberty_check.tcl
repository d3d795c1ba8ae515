# Ixthal Liberty checks (gate 6e).
#
#   tclsh signoff/liberty_check.tcl regen -committed DIR -regen DIR
#       every figure of each committed library (table values, capacitances, leakage, area) within
#       regen_rel_max or regen_abs_ps_max (time figures) of the regenerated library;
#       prints GATE liberty-regen <corner> PASS|FAIL worst ...
#   tclsh signoff/liberty_check.tcl resim -lib DIR -netlist FILE ?-cell TH22? ?-corners tt,ss,ff? ?-out DIR?
#       one arc (the cell's first input, both edges) re-simulated by signoff/liberty_resim.tcl at a
#       point between grid slews and loads, within resim_rel_max or resim_abs_ps_max of the table's
#       bilinear interpolation; prints GATE liberty-resim <cell>/<corner> PASS|FAIL ...
#   tclsh signoff/liberty_check.tcl sta -lib DIR ?-out DIR?
#       OpenSTA reads each library without a warning or error and times each cell's arcs at the
#       numbers.json table point to the table's value; prints GATE liberty-sta <corner> PASS|FAIL ...
#   tclsh signoff/liberty_check.tcl all -committed DIR -regen DIR -netlist FILE ?-out DIR?
#       the three above, on libraries already regenerated into -regen
#   tclsh signoff/liberty_check.tcl full -committed DIR -netlist FILE ?-work DIR? ?-regen DIR? ?-out DIR?
#       characterises the cell into -work, writes the libraries into -regen, then all three checks
#   tclsh signoff/liberty_check.tcl xcheck -lib DIR -netlist FILE ?-cell TH22? ?-corners tt,ss,ff? ?-out DIR?
#       pin capacitance (rise/fall, their ranges, capacitance) and leakage (every `when` state and
#       cell_leakage_power) against independent ngspice benches (signoff/liberty_xcheck.tcl), run in
#       -out/xcheck; prints GATE liberty-xcheck <corner> PASS|FAIL worst ... (not part of all/full)
#
# Limits come from spec/numbers.json (liberty). Exit status 0 only when every GATE line is PASS.
set here [file dirname [file normalize [info script]]]
source [file join $here liberty_read.tcl]
source [file join $here liberty_resim.tcl]
source [file join $here liberty_xcheck.tcl]
package require json

namespace eval ::ixthal::libcheck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc ::ixthal::libcheck::numbers {} {
    variable root
    set p [expr {[info exists ::env(IXTHAL_NUMBERS)] ? $::env(IXTHAL_NUMBERS) : [file join $root spec numbers.json]}]
    if {![file readable $p]} { error "cannot read numbers file $p" }
    set f [open $p r]; set t [read $f]; close $f
    return [::json::json2dict $t]
}

# Allowed difference for a figure: time figures (ns) take the larger of rel and abs_ps; the others
# (capacitance, leakage, area) take rel.
proc ::ixthal::libcheck::allowed {type ref rel abs_ps} {
    set r [expr {$rel * abs($ref)}]
    if {$type eq "time"} { return [expr {max($r, $abs_ps / 1000.0)}] }
    return $r
}

# Compare two figure dicts (from ::ixthal::liberty::cell_figures, merged over cells).
# Returns dict: verdict nfig nfail worst (ratio of difference to allowed) worst_key worst_rel worst_abs
# problems (list of texts: missing figures, index differences, figures past the limit).
proc ::ixthal::libcheck::compare_figures {committed regen rel abs_ps} {
    set problems {}
    set worst -1.0
    set wkey {}
    set wrel 0.0
    set wabs 0.0
    set wtype {}
    set nfail 0
    set nfig 0
    foreach k [lsort [dict keys $committed]] {
        if {![dict exists $regen $k]} {
            lappend problems "$k: not in the regenerated library"
            incr nfail
            continue
        }
        lassign [dict get $committed $k] type a
        lassign [dict get $regen $k] type2 b
        incr nfig
        if {$type ne $type2} {
            lappend problems "$k: kind $type vs $type2"
            incr nfail
            continue
        }
        if {$type eq "index"} {
            set same [expr {[llength $a] == [llength $b]}]
            if {$same} {
                foreach x $a y $b { if {abs($x - $y) > 1e-9 * max(1.0, abs($y))} { set same 0 } }
            }
            if {!$same} {
                lappend problems "$k: index {$a} vs regenerated {$b}"
                incr nfail
            }
            continue
        }
        set d [expr {abs($a - $b)}]
        set lim [allowed $type $b $rel $abs_ps]
        if {$lim > 0} {
            set ratio [expr {$d / $lim}]
        } else {
            set ratio [expr {$d > 0 ? Inf : 0.0}]
        }
        if {$ratio > $worst} {
            set worst $ratio
            set wkey $k
            set wtype $type
            set wrel [expr {$b != 0 ? $d / abs($b) : ($d > 0 ? Inf : 0.0)}]
            set wabs $d
        }
        if {$d > $lim} {
            incr nfail
            lappend problems [format "%s: committed %s regenerated %s (%.3g%%)" $k $a $b \
                [expr {$b != 0 ? 100.0 * $d / abs($b) : Inf}]]
        }
    }
    foreach k [lsort [dict keys $regen]] {
        if {![dict exists $committed $k]} {
            lappend problems "$k: not in the committed library"
            incr nfail
        }
    }
    if {$nfig == 0} {
        lappend problems "no figures to compare"
        incr nfail
    }
    return [dict create verdict [expr {$nfail == 0 ? "PASS" : "FAIL"}] nfig $nfig nfail $nfail worst $worst \
        worst_key $wkey worst_type $wtype worst_rel $wrel worst_abs $wabs problems $problems]
}

proc ::ixthal::libcheck::lib_figures {path} {
    set tree [::ixthal::liberty::read_file $path]
    set lib [::ixthal::liberty::find_one $tree group library $path]
    ::ixthal::liberty::check_units [lindex $lib 3] $path
    set fig {}
    set cells [::ixthal::liberty::find_all [lindex $lib 3] group cell]
    if {[llength $cells] == 0} { error "liberty: $path holds no cell" }
    foreach c $cells {
        set fig [dict merge $fig [::ixthal::liberty::cell_figures $c]]
    }
    return [list [lindex $lib 2 0] $fig]
}

proc ::ixthal::libcheck::regen_line {corner res} {
    set figs [dict get $res nfig]
    if {[dict get $res worst_key] eq {}} {
        set w "no figure compared"
    } elseif {[dict get $res worst] == 0} {
        set w "worst 0% (every figure equal)"
    } else {
        if {[dict get $res worst_type] eq "time"} {
            set w [format "worst %.3g%% (%.3g ps) at %s" [expr {100 * [dict get $res worst_rel]}] \
                [expr {1000 * [dict get $res worst_abs]}] [dict get $res worst_key]]
        } else {
            set w [format "worst %.3g%% at %s" [expr {100 * [dict get $res worst_rel]}] [dict get $res worst_key]]
        }
    }
    set line "GATE liberty-regen $corner [dict get $res verdict] $w, $figs figures"
    if {[dict get $res nfail]} { append line ", [dict get $res nfail] past the limit or missing" }
    return $line
}

proc ::ixthal::libcheck::do_regen {opts numbers} {
    set li [dict get $numbers liberty]
    set rel [dict get $li regen_rel_max]
    set abs_ps [dict get $li regen_abs_ps_max]
    set lines {}
    set ok 1
    dict for {cn corner} [dict get $numbers corners] {
        set name [dict get $corner lib].lib
        set a [file join [dict get $opts -committed] $name]
        set b [file join [dict get $opts -regen] $name]
        if {[catch {
            lassign [lib_figures $a] la fa
            lassign [lib_figures $b] lb fb
            if {$la ne [dict get $corner lib]} { error "$a names library '$la', expected [dict get $corner lib]" }
            set res [compare_figures $fa $fb $rel $abs_ps]
        } err]} {
            lappend lines "GATE liberty-regen $cn FAIL [string map {\n { }} $err]"
            set ok 0
            continue
        }
        lappend lines [regen_line $cn $res]
        foreach p [lrange [dict get $res problems] 0 9] { lappend lines "  $p" }
        if {[dict get $res verdict] ne "PASS"} { set ok 0 }
    }
    return [list $ok $lines]
}

# ---------------------------------------------------------------------------------------------
# Re-simulation: compare the independent bench's figures with the table interpolation.
# sim: dict with slew_rise slew_fall delay_rise delay_fall trans_rise trans_fall (ns); load (pF).
# The input slews must lie strictly between the grid slews slo and shi (off the grid).
proc ::ixthal::libcheck::resim_compare {cellgrp out rel_pin sim load slo shi rel abs_ps} {
    set items {}
    set ok 1
    foreach edge {rise fall} {
        set s [dict get $sim slew_$edge]
        if {!($s > $slo && $s < $shi)} {
            lappend items "input $edge slew $s ns is not between the grid slews $slo and $shi"
            set ok 0
        }
        foreach {kind key} [list cell_$edge delay_$edge ${edge}_transition trans_$edge] {
            set tab [::ixthal::liberty::arc_table $cellgrp $out $rel_pin $kind]
            set want [::ixthal::liberty::interp $tab $s $load]
            set got [dict get $sim $key]
            set d [expr {abs($got - $want)}]
            set lim [expr {max($rel * abs($want), $abs_ps / 1000.0)}]
            set pass [expr {$d <= $lim}]
            if {!$pass} { set ok 0 }
            lappend items [format "%s %.4g ns vs table %.4g (%+.2f%%)%s" $kind $got $want \
                [expr {$want != 0 ? 100.0 * ($got - $want) / $want : Inf}] [expr {$pass ? "" : " PAST LIMIT"}]]
        }
    }
    return [list $ok $items]
}

proc ::ixthal::libcheck::do_resim {opts numbers} {
    set li [dict get $numbers liberty]
    set cellname [dict get $opts -cell]
    set corners [dict get $numbers corners]
    if {[dict get $opts -corners] ne {}} {
        set sel {}
        foreach c [split [dict get $opts -corners] ,] {
            if {![dict exists $corners $c]} { error "no corner $c in numbers.json" }
            dict set sel $c [dict get $corners $c]
        }
        set corners $sel
    }
    lassign [::ixthal::resim::point $numbers] load target slo shi
    set lines {}
    set ok 1
    # corners side by side (one ngspice each), in two rounds: the first sets the driver loads
    set st {}
    dict for {cn corner} $corners {
        if {[catch {
            set path [file join [dict get $opts -lib] [dict get $corner lib].lib]
            set tree [::ixthal::liberty::read_file $path]
            set lib [::ixthal::liberty::find_one $tree group library $path]
            ::ixthal::liberty::check_units [lindex $lib 3] $path
            set cg {}
            foreach c [::ixthal::liberty::find_all [lindex $lib 3] group cell] {
                if {[lindex $c 2 0] eq $cellname} { set cg $c }
            }
            if {$cg eq {}} { error "$path has no cell $cellname" }
            set spec [::ixthal::resim::cell_spec $cellname [dict get $opts -cells]]
            dict set st $cn [dict create cg $cg spec $spec corner $corner]
        } err]} {
            dict set st $cn [dict create error $err]
        }
    }
    foreach round {1 2} {
        dict for {cn s} $st {
            if {[dict exists $s error]} continue
            if {[catch {
                if {$round == 1} {
                    set cr $load
                    set cf $load
                } else {
                    set r1 [dict get $s sim]
                    set cr [expr {$load * $target / [dict get $r1 slew_rise]}]
                    set cf [expr {$load * $target / [dict get $r1 slew_fall]}]
                }
                set prep [::ixthal::resim::prepare [dict get $s spec] [dict get $opts -netlist] [dict get $s corner] $numbers \
                    [file join [dict get $opts -out] resim $cn $round] $cr $cf]
                dict set st $cn prep $prep
                dict set st $cn ch [::ixthal::resim::start $prep]
            } err]} {
                dict set st $cn error $err
            }
        }
        dict for {cn s} $st {
            if {[dict exists $s error]} continue
            if {[catch {::ixthal::resim::finish [dict get $s prep] [dict get $s ch]} r]} {
                dict set st $cn error $r
            } else {
                dict set st $cn sim $r
            }
        }
    }
    dict for {cn s} $st {
        set subject "$cellname/$cn"
        if {[catch {
            if {[dict exists $s error]} { error [dict get $s error] }
            set spec [dict get $s spec]
            set sim [dict get $s sim]
            lassign [resim_compare [dict get $s cg] [dict get $spec output] [dict get $spec pin] $sim [dict get $sim load] \
                $slo $shi [dict get $li resim_rel_max] [dict get $li resim_abs_ps_max]] good items
        } err]} {
            lappend lines "GATE liberty-resim $subject FAIL [string map {\n { }} $err]"
            set ok 0
            continue
        }
        set head [format "arc %s->%s at load %.4g pF, input slew %.4g ns rise / %.4g ns fall" [dict get $spec pin] \
            [dict get $spec output] [dict get $sim load] [dict get $sim slew_rise] [dict get $sim slew_fall]]
        lappend lines "GATE liberty-resim $subject [expr {$good ? "PASS" : "FAIL"}] $head: [join $items {; }]"
        if {!$good} { set ok 0 }
    }
    return [list $ok $lines]
}

# ---------------------------------------------------------------------------------------------
# OpenSTA: read each library, time each threshold cell's arcs at the numbers.json table point.
proc ::ixthal::libcheck::sta_exe {} {
    if {[info exists ::env(IXTHAL_STA)]} { return $::env(IXTHAL_STA) }
    set e [auto_execok sta]
    if {$e eq {}} { error "OpenSTA (sta) is not on PATH" }
    return [lindex $e 0]
}

# Parse report_checks text: the delay of the instance pin line "u1/<out> (<cell>)".
proc ::ixthal::libcheck::sta_arc_delay {text inst out cell} {
    set re "^\\s*(\[-0-9.eE+]+)\\s+\[-0-9.eE+]+\\s+(\\^|v)\\s+$inst/$out \\($cell\\)\\s*$"
    set got {}
    foreach l [split $text \n] {
        if {[regexp $re $l -> d e]} { lappend got [list $d $e] }
    }
    return $got
}

proc ::ixthal::libcheck::sta_problems {text} {
    set bad {}
    foreach l [split $text \n] {
        if {[regexp -nocase {^\s*(warning|error)\M} $l]} { lappend bad [string trim $l] }
    }
    return $bad
}

proc ::ixthal::libcheck::do_sta {opts numbers} {
    set li [dict get $numbers liberty]
    set tp [dict get $numbers verilog table_point]
    set si [dict get $tp slew_index]
    set lidx [dict get $tp load_index]
    set slew [lindex [dict get $li slews_ns] $si]
    set load [lindex [dict get $li loads_pf] $lidx]
    set lines {}
    set ok 1
    set exe {}
    if {[catch {sta_exe} exe]} {
        foreach cn [dict keys [dict get $numbers corners]] { lappend lines "GATE liberty-sta $cn FAIL $exe" }
        return [list 0 $lines]
    }
    dict for {cn corner} [dict get $numbers corners] {
        set path [file normalize [file join [dict get $opts -lib] [dict get $corner lib].lib]]
        if {[catch {
            if {![file exists $path]} { error "$path does not exist" }
            set tree [::ixthal::liberty::read_file $path]
            set lib [::ixthal::liberty::find_one $tree group library $path]
            set dir [file join [dict get $opts -out] sta $cn]
            file mkdir $dir
            set cells {}
            foreach c [::ixthal::liberty::find_all [lindex $lib 3] group cell] {
                set body [lindex $c 3]
                if {[llength [::ixthal::liberty::find_all $body group statetable]]} { lappend cells $c }
            }
            if {![llength $cells]} { error "$path holds no cell with a statetable" }
            set script "read_liberty {$path}\nputs IXTHAL_READ_OK\n"
            set expect {}
            foreach c $cells {
                set cname [lindex $c 2 0]
                set ins {}
                set outp {}
                foreach p [::ixthal::liberty::find_all [lindex $c 3] group pin] {
                    set dir_ [string trim [::ixthal::liberty::attr [lindex $p 3] direction] \"]
                    if {$dir_ eq "input"} { lappend ins [lindex $p 2 0] }
                    if {$dir_ eq "output"} { lappend outp [lindex $p 2 0] }
                }
                if {[llength $outp] != 1} { error "cell $cname has [llength $outp] output pins" }
                set v [file join $dir $cname.v]
                set f [open $v w]
                set ports [concat [lmap p $ins {string tolower $p}] z]
                puts $f "module top_$cname ([join $ports {, }]);"
                puts $f "  input [join [lmap p $ins {string tolower $p}] {, }];"
                puts $f "  output z;"
                puts $f "  $cname u1 ([join [concat [lmap p $ins {format ".%s(%s)" $p [string tolower $p]}] [list ".$outp\(z)"]] {, }]);"
                puts $f "endmodule"
                close $f
                append script "read_verilog {$v}\nlink_design top_$cname\n"
                append script "create_clock -name vclk -period 10\n"
                append script "set_input_delay 0 -clock vclk \[all_inputs\]\nset_output_delay 0 -clock vclk \[get_ports z\]\n"
                append script "set_input_transition $slew \[all_inputs\]\nset_load $load \[get_ports z\]\n"
                foreach p $ins {
                    foreach kind {cell_rise cell_fall} edge {rise fall} {
                        append script "puts IXTHAL_ARC_${cname}_${p}_$kind\n"
                        append script "report_checks -from \[get_ports [string tolower $p]\] -${edge}_to \[get_ports z\] -path_delay max -digits 6\n"
                        set tb [::ixthal::liberty::arc_table $c $outp $p $kind]
                        lappend expect [list $cname $p $outp $kind [lindex [dict get $tb values] $si $lidx]]
                    }
                }
            }
            append script "puts IXTHAL_END\n"
            set sf [file join $dir check.tcl]
            set f [open $sf w]; puts $f $script; close $f
            set rc [catch {exec $exe -no_init -no_splash -exit $sf 2>@1} text]
            set f [open [file join $dir sta.log] w]; puts $f $text; close $f
            if {$rc} { error "sta stopped: [string range [string map {\n { }} $text] 0 300]" }
            set bad [sta_problems $text]
            if {[llength $bad]} { error "sta printed: [join [lrange $bad 0 4] { | }]" }
            if {[string first IXTHAL_READ_OK $text] < 0 || [string first IXTHAL_END $text] < 0} {
                error "sta did not run the whole check script"
            }
            set worst 0.0
            foreach e $expect {
                lassign $e cname p outp kind want
                # the report of this arc and output edge: ^ rise, v fall
                set sym [expr {$kind eq "cell_rise" ? "^" : "v"}]
                set found {}
                set a [string first IXTHAL_ARC_${cname}_${p}_$kind $text]
                if {$a < 0} { error "sta printed no report for $cname $p->$outp $kind" }
                set chunk [string range $text $a end]
                set b [string first IXTHAL_ [string range $chunk 1 end]]
                if {$b >= 0} { set chunk [string range $chunk 0 $b] }
                foreach de [sta_arc_delay $chunk u1 $outp $cname] {
                    if {[lindex $de 1] eq $sym} { lappend found [lindex $de 0] }
                }
                if {[llength $found] != 1} { error "sta timed [llength $found] $kind edges for $cname $p->$outp" }
                set d [lindex $found 0]
                set rel [expr {abs($d - $want) / $want}]
                if {$rel > $worst} { set worst $rel }
                if {$rel > 1e-4} { error "sta times $cname $p->$outp $kind as $d ns, the table holds $want ns" }
            }
        } err]} {
            lappend lines "GATE liberty-sta $cn FAIL [string map {\n { }} $err]"
            set ok 0
            continue
        }
        lappend lines [format "GATE liberty-sta %s PASS read without warnings; %d arc delays at (%s ns, %s pF) equal the tables" \
            $cn [llength $expect] $slew $load]
    }
    return [list $ok $lines]
}

# Pin capacitance and leakage against independent benches (signoff/liberty_xcheck.tcl).
proc ::ixthal::libcheck::do_xcheck {opts numbers} {
    set xo [dict create -lib [dict get $opts -lib] -netlist [dict get $opts -netlist] -cell [dict get $opts -cell] \
        -cells [dict get $opts -cells] -corners [dict get $opts -corners] -out [file join [dict get $opts -out] xcheck]]
    return [::ixthal::xcheck::run $xo $numbers]
}

# Characterise the cell again (char/characterise.tcl) and write the libraries (views/liberty.tcl).
proc ::ixthal::libcheck::regenerate {opts} {
    variable root
    if {[dict get $opts -netlist] eq {}} { error "no -netlist to characterise" }
    set tclsh [info nameofexecutable]
    set work [dict get $opts -work]
    file delete -force [file join $work [dict get $opts -cell]]
    exec $tclsh [file join $root char characterise.tcl] -cell [dict get $opts -cell] \
        -netlist [dict get $opts -netlist] -out [file join $work [dict get $opts -cell]] 2>@1
    set args [list -results $work -out [dict get $opts -regen] -cells [dict get $opts -cells]]
    if {[dict get $opts -area] ne {}} { lappend args -area [dict get $opts -area] }
    exec $tclsh [file join $root views liberty.tcl] {*}$args 2>@1
}

proc ::ixthal::libcheck::main {argv} {
    variable root
    set ::env(PDK) ihp-sg13g2
    set mode [lindex $argv 0]
    set opts [dict create -committed [file join $root lib] -regen [file join $root build char regen lib] \
        -lib [file join $root lib] -netlist {} -cell TH22 -corners {} -out [file join $root build char check] \
        -cells [file join $root netlist cells.json] -work [file join $root build char regen] -area {}]
    foreach {k v} [lrange $argv 1 end] {
        if {![dict exists $opts $k]} { error "unknown option $k" }
        dict set opts $k $v
    }
    set numbers [numbers]
    set lines {}
    set ok 1
    set parts [switch -- $mode {
        regen { list regen }
        resim { list resim }
        sta { list sta }
        all { list regen resim sta }
        full { list regen resim sta }
        xcheck { list xcheck }
        default { error "usage: liberty_check.tcl regen|resim|sta|all|full|xcheck ?options?" }
    }]
    if {$mode in {all full}} { dict set opts -lib [dict get $opts -committed] }
    if {$mode eq "full"} {
        # regenerate first: characterise every threshold cell into -work, write the libraries to -regen
        if {[catch {regenerate $opts} err]} {
            foreach cn [dict keys [dict get $numbers corners]] {
                puts "GATE liberty-regen $cn FAIL regeneration failed: [string range [string map {\n { }} $err] 0 400]"
            }
            set ok 0
            set parts [lsearch -all -inline -not $parts regen]
        }
    }
    foreach part $parts {
        if {$part eq "resim" && [dict get $opts -netlist] eq {}} { error "resim needs -netlist" }
        lassign [do_$part $opts $numbers] good l
        foreach x $l { puts $x }
        if {!$good} { set ok 0 }
    }
    return [expr {$ok ? 0 : 1}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::ixthal::libcheck::main $argv} rc]} {
        puts "GATE liberty-check all FAIL [string map {\n { }} $rc]"
        exit 1
    }
    exit $rc
}
