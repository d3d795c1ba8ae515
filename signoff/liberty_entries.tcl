# Ixthal Liberty entries check (gate liberty-entries): the cell's statetable, state_function and
# limits at each corner, judged against what is independent of the Liberty writer.
#
#   tclsh signoff/liberty_check.tcl entries -lib DIR -netlist FILE ?-cell TH22? ?-cells FILE? ?-out DIR?
#
#  - statetable and state_function against the threshold equation of netlist/cells.json (m and the
#    weights: Z rises when the weighted sum of the high inputs reaches m, falls when every input is
#    low, holds otherwise), for every input vector and every output state before it;
#  - statetable and state_function against the behaviour run: signoff/behav.tcl is run on the
#    extracted netlist into <out>/behav (its own GATE lines go to <out>/behav/behav.log, not to
#    this gate's output); from each corner's deck (<out>/behav/<corner>/deck.sp: the inputs' PWL
#    sources and the sample times of the .meas cards) and its samples of Z (samples.txt), each
#    sample of Z must be what the statetable gives for the inputs at that sample and the Z sampled
#    one step before (the first sample: for either state). Levels: behaviour.logic_high_min_frac and
#    behaviour.logic_low_max_frac of VDD; a level between them is undecided (a FAIL);
#  - a cell without state (kind inverter, or a threshold cell in the static OR form) carries a
#    `function` on its output instead, and no statetable or internal pin: the function is judged the
#    same way, for every input vector and both output states before it (the threshold equation of a
#    static cell does not depend on the state; an inverter's equation is the input's inverse), and
#    against the behaviour run's samples; an inverter's behaviour run is the DC test (behav.tcl
#    dc_deck), whose samples are read at the swept input's levels;
#  - the limits: the output pin's max_capacitance and min_capacitance equal the greatest and least
#    load index (index_2) of the cell's tables, each input pin's max_transition and the library's
#    default_max_transition the greatest slew index (index_1), default_max_capacitance the greatest
#    load index.
# Prints GATE liberty-entries <CELL>/<corner> PASS|FAIL <figure>; exit 0 only when every line is PASS.
package require json

namespace eval ::ixthal::entries {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# ---------------------------------------------------------------------------------------------
# statetable ("A B", "IQ") { table : "L L : - : L, ..."; } -> dict inputs {A B} nodes {IQ} rows
# {{{L L} {-} {L}} ...}. Only L, H and - on the left, L, H, N and - (next) on the right are read;
# anything else is an error.
proc ::ixthal::entries::statetable {cellgrp} {
    set cname [lindex $cellgrp 2 0]
    set st [::ixthal::liberty::find_all [lindex $cellgrp 3] group statetable]
    if {[llength $st] != 1} { error "cell $cname has [llength $st] statetable groups" }
    set st [lindex $st 0]
    set args [lindex $st 2]
    if {[llength $args] != 2} { error "cell $cname statetable has [llength $args] arguments, expected two" }
    set ins [regexp -all -inline {\S+} [lindex $args 0]]
    set nodes [regexp -all -inline {\S+} [lindex $args 1]]
    if {[llength $nodes] != 1} { error "cell $cname statetable has [llength $nodes] internal nodes, expected one" }
    set text [::ixthal::liberty::attr [lindex $st 3] table "$cname statetable"]
    set rows {}
    foreach r [split $text ,] {
        set parts [split $r :]
        if {[llength $parts] != 3} { error "cell $cname statetable row '[string trim $r]' does not have three fields" }
        lassign [lmap x $parts {regexp -all -inline {\S+} $x}] a b c
        if {[llength $a] != [llength $ins] || [llength $b] != 1 || [llength $c] != 1} {
            error "cell $cname statetable row '[string trim $r]' does not match ([join $ins { }]) ([join $nodes { }])"
        }
        foreach x [concat $a $b] { if {$x ni {L H -}} { error "cell $cname statetable row '[string trim $r]': unread value '$x'" } }
        if {$c ni {L H N -}} { error "cell $cname statetable row '[string trim $r]': unread next state '$c'" }
        lappend rows [list $a $b $c]
    }
    return [dict create inputs $ins node [lindex $nodes 0] rows $rows]
}

# A cell without state (an inverter, the static OR form): the output pin's `function` -> dict
# function EXPR inputs {names in it} node {}. Read: names, !, &, *, |, +, parentheses and blanks
# between tokens; anything else (a postfix ', an implied AND by juxtaposition, a constant) is an
# error. A cell that has both a function and a statetable, or neither, is an error.
proc ::ixthal::entries::function_of {cellgrp out} {
    set cname [lindex $cellgrp 2 0]
    set pin {}
    foreach p [::ixthal::liberty::find_all [lindex $cellgrp 3] group pin] {
        if {[lindex $p 2 0] eq $out} { lappend pin $p }
    }
    if {[llength $pin] != 1} { error "cell $cname has [llength $pin] pins $out" }
    set fa [::ixthal::liberty::find_all [lindex $pin 0 3] attr function]
    if {![llength $fa]} { return {} }
    if {[llength $fa] != 1} { error "cell $cname pin $out has [llength $fa] function attributes" }
    if {[llength [::ixthal::liberty::find_all [lindex $cellgrp 3] group statetable]]} {
        error "cell $cname has both a function on $out and a statetable"
    }
    set text [string trim [lindex $fa 0 2] "\" "]
    set names {}
    set prev op
    foreach tok [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&*|+()]|\S} $text] {
        if {[regexp {^[A-Za-z_]} $tok]} {
            if {$prev eq "name"} { error "cell $cname function '$text': two names without an operator" }
            if {$tok ni $names} { lappend names $tok }
            set prev name
        } elseif {$tok in {! & * | + ( )}} {
            set prev [expr {$tok eq ")" ? "name" : "op"}]
        } else {
            error "cell $cname function '$text': unread token '$tok'"
        }
    }
    if {![llength $names]} { error "cell $cname function '$text' names no input" }
    return [dict create function $text inputs $names node {}]
}

# The value (0/1) of a function (dict from function_of) for the input vector vec.
proc ::ixthal::entries::fn_value {st vec} {
    set e {}
    foreach tok [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&*|+()]} [dict get $st function]] {
        if {[regexp {^[A-Za-z_]} $tok]} {
            if {![dict exists $vec $tok]} { error "function input $tok is not an input of the cell" }
            append e "[dict get $vec $tok] "
        } else {
            append e "[dict get {! ! & && * && | || + || ( ( ) )} $tok] "
        }
    }
    if {[catch {expr $e} v]} { error "function '[dict get $st function]' does not evaluate: $v" }
    return [expr {$v ? 1 : 0}]
}

# Next internal state for input vector (dict pin -> 0/1) and state q (0/1): exactly one row must
# match. Returns 0 or 1; an unmatched, ambiguous or undetermined (-) state is an error.
proc ::ixthal::entries::st_next {st vec q} {
    set hits {}
    foreach row [dict get $st rows] {
        lassign $row a b c
        set m 1
        foreach p [dict get $st inputs] x $a {
            if {![dict exists $vec $p]} { error "statetable input $p is not an input of the cell" }
            if {($x eq "L" && [dict get $vec $p] != 0) || ($x eq "H" && [dict get $vec $p] != 1)} { set m 0; break }
        }
        if {$m && (($b eq "L" && $q != 0) || ($b eq "H" && $q != 1))} { set m 0 }
        if {$m} { lappend hits $c }
    }
    set what "[vec_text $vec] [dict get $st node]=$q"
    if {[llength $hits] != 1} { error "statetable: [llength $hits] rows match $what" }
    switch -- [lindex $hits 0] {
        L { return 0 }
        H { return 1 }
        N { return $q }
        default { error "statetable: next state of $what is '[lindex $hits 0]'" }
    }
}

proc ::ixthal::entries::vec_text {vec} {
    set t {}
    dict for {p v} $vec { lappend t "$p=$v" }
    return [join $t ,]
}

# state_function of the output pin -> 0 (Z = node) or 1 (Z = !node); anything else is an error.
proc ::ixthal::entries::state_function {cellgrp out node} {
    set cname [lindex $cellgrp 2 0]
    set pin {}
    foreach p [::ixthal::liberty::find_all [lindex $cellgrp 3] group pin] {
        if {[lindex $p 2 0] eq $out} { lappend pin $p }
    }
    if {[llength $pin] != 1} { error "cell $cname has [llength $pin] pins $out" }
    set sf [string map {" " ""} [string trim [::ixthal::liberty::attr [lindex $pin 0 3] state_function "$cname/$out"] \"]]
    if {$sf eq $node} { return 0 }
    if {$sf in [list "!$node" "$node'"]} { return 1 }
    error "cell $cname pin $out state_function '$sf' is neither $node nor its inverse"
}

# The threshold equation: Z' for inputs vec (dict pin -> 0/1) and Z.
proc ::ixthal::entries::equation {fn vec z} {
    if {[dict exists $fn kind] && [dict get $fn kind] eq "inverter"} {
        # an inverter (kind inverter in netlist/cells.json): the output is the input's inverse
        return [expr {![dict get $vec [lindex [dict get $fn inputs] 0]]}]
    }
    set s 0
    set any 0
    foreach p [dict get $fn inputs] w [dict get $fn weights] {
        if {[dict get $vec $p]} { incr s $w; set any 1 }
    }
    if {$s >= [dict get $fn m]} { return 1 }
    if {!$any} { return 0 }
    return $z
}

# Z' the Liberty gives for inputs vec and output z (through the state_function inv 0/1).
proc ::ixthal::entries::lib_next {st inv vec z} {
    if {[dict exists $st function]} { return [fn_value $st $vec] }
    set q [expr {$z ^ $inv}]
    return [expr {[st_next $st $vec $q] ^ $inv}]
}

# Every input vector and output state: returns {n problems}.
proc ::ixthal::entries::judge_equation {fn st inv} {
    set ins [dict get $fn inputs]
    if {[lsort [dict get $st inputs]] ne [lsort $ins]} {
        return [list 0 [list "statetable inputs ([join [dict get $st inputs] { }]) are not the cell's inputs ([join $ins { }])"]]
    }
    set n [llength $ins]
    set bad {}
    set cnt 0
    for {set code 0} {$code < (1 << $n)} {incr code} {
        set vec {}
        set k 0
        foreach p $ins { dict set vec $p [expr {($code >> ($n - 1 - $k)) & 1}]; incr k }
        foreach z {0 1} {
            incr cnt
            if {[catch {lib_next $st $inv $vec $z} got]} { lappend bad $got; continue }
            set want [equation $fn $vec $z]
            if {$got != $want} {
                lappend bad "statetable gives [dict get $fn output]'=$got for [vec_text $vec] [dict get $fn output]=$z, the threshold equation $want"
            }
        }
    }
    return [list $cnt $bad]
}

# ---------------------------------------------------------------------------------------------
# The behaviour run's files.
proc ::ixthal::entries::readf {path what} {
    if {![file exists $path]} { error "$what $path does not exist" }
    set f [open $path r]; set t [read $f]; close $f
    return $t
}

proc ::ixthal::entries::spice_num {s} {
    set t [string tolower [string trim $s]]
    if {![regexp {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[afpnumkgt]?)$} $t -> m u]} {
        error "'$s' is not a SPICE number"
    }
    return [expr {double($m) * [dict get {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0 k 1e3 meg 1e6 g 1e9 t 1e12} $u]}]
}

# PWL points {t v t v ...} at time t (linear between points, held after the last).
proc ::ixthal::entries::pwl_at {pts t} {
    set pt {}
    foreach {x v} $pts {
        if {$t <= $x} {
            if {$pt eq {}} { return $v }
            lassign $pt x0 v0
            return [expr {$x == $x0 ? $v : $v0 + ($v - $v0) * ($t - $x0) / ($x - $x0)}]
        }
        set pt [list $x $v]
    }
    return [lindex $pt 1]
}

# deck text -> dict vdd V inputs {pin {t v ...}} samples {t0 t1 ...} (s0, s1, ... in order).
proc ::ixthal::entries::read_deck {text inputs} {
    set res [dict create inputs {} samples {}]
    set dcin {}
    set smp {}
    foreach l [split $text \n] {
        set l [string trim $l]
        if {[regexp -nocase {^vvdd\s+vdd\s+0\s+(\S+)$} $l -> v]} { dict set res vdd [spice_num $v] }
        if {[regexp -nocase {^vin_(\S+)\s+in_\S+\s+0\s+pwl\s*\((.*)\)$} $l -> p body]} {
            set pts [lmap x [regexp -all -inline {\S+} $body] {spice_num $x}]
            if {[llength $pts] % 2 || ![llength $pts]} { error "deck: PWL of $p has an odd number of values" }
            dict set res inputs $p $pts
        }
        if {[regexp -nocase {^\.meas\s+tran\s+s([0-9]+)\s+find\s+v\(out\)\s+at\s*=\s*(\S+)$} $l -> k t]} {
            dict set smp $k [spice_num $t]
            dict set res tran 1
        }
        # the inverter's DC test (signoff/behav.tcl dc_deck): a DC source on the input, swept by .dc,
        # and samples at input levels; each sample becomes a one-point PWL of that input level
        if {[regexp -nocase {^vin_(\S+)\s+in_\S+\s+0\s+(\S+)$} $l -> p v] && ![string match -nocase pwl* $v]} {
            dict set dcin $p [spice_num $v]
        }
        if {[regexp -nocase {^\.dc\s+vin_(\S+)\s} $l -> p]} { dict set res dc $p }
        if {[regexp -nocase {^\.meas\s+dc\s+s([0-9]+)\s+find\s+v\(out\)\s+at\s*=\s*(\S+)$} $l -> k v]} {
            dict set smp $k [spice_num $v]
            dict set res dcmeas 1
        }
    }
    if {[dict exists $res dcmeas] || [dict exists $res dc]} {
        if {[dict exists $res tran]} { error "deck: both .meas tran and .meas dc samples" }
        if {![dict exists $res dc] || ![dict exists $res dcmeas]} { error "deck: a .dc sweep without .meas dc samples, or samples without the sweep" }
        if {[llength $inputs] != 1 || [dict get $res dc] ne [lindex $inputs 0]} {
            error "deck: the .dc sweep of [dict get $res dc] is not the sweep of the one input ([join $inputs { }])"
        }
        # samples are input levels: the input's "PWL" is the identity t -> t
        dict set res inputs [lindex $inputs 0] {0.0 0.0 1e9 1e9}
    }
    if {![dict exists $res vdd]} { error "deck: no Vvdd line" }
    foreach p $inputs { if {![dict exists $res inputs $p]} { error "deck: no PWL source for input $p" } }
    set n [dict size $smp]
    if {!$n} { error "deck: no sample (.meas s<k> find v(out)) lines" }
    for {set k 0} {$k < $n} {incr k} {
        if {![dict exists $smp $k]} { error "deck: sample s$k is missing" }
        dict lappend res samples [dict get $smp $k]
    }
    return $res
}

proc ::ixthal::entries::logic {v vdd lo hi what} {
    if {$v >= $hi * $vdd} { return 1 }
    if {$v <= $lo * $vdd} { return 0 }
    error "$what: $v V is neither high (>= [format %.4g [expr {$hi * $vdd}]] V) nor low (<= [format %.4g [expr {$lo * $vdd}]] V)"
}

# The statetable against one corner's behaviour run. deck: from read_deck; zs: sampled Z volts.
# Returns {n problems}.
proc ::ixthal::entries::judge_behaviour {fn st inv deck zs lo hi} {
    set ts [dict get $deck samples]
    if {[llength $zs] != [llength $ts]} {
        return [list 0 [list "behaviour run: [llength $zs] samples of Z for [llength $ts] sample times"]]
    }
    set vdd [dict get $deck vdd]
    set bad {}
    set prev {}
    set k 0
    foreach t $ts zv $zs {
        if {[catch {
            set vec {}
            foreach p [dict get $fn inputs] {
                dict set vec $p [logic [pwl_at [dict get $deck inputs $p] $t] $vdd $lo $hi "input $p at sample s$k"]
            }
            set z [logic $zv $vdd $lo $hi "Z at sample s$k"]
            if {$prev eq {}} {
                set a [lib_next $st $inv $vec 0]
                set b [lib_next $st $inv $vec 1]
                if {$a != $b} { error "the statetable leaves Z at the first sample s$k ([vec_text $vec]) to the state before it" }
                set want $a
            } else {
                set want [lib_next $st $inv $vec $prev]
            }
            if {$want != $z} {
                error "sample s$k: [vec_text $vec] after Z=[expr {$prev eq {} ? "?" : $prev}]: Z sampled $z, the statetable gives $want"
            }
            set prev $z
        } err]} {
            lappend bad $err
            if {[info exists z]} { set prev $z }
        }
        unset -nocomplain z
        incr k
    }
    return [list [llength $ts] $bad]
}

# ---------------------------------------------------------------------------------------------
# Limits against the table indices. Returns {n problems}.
proc ::ixthal::entries::judge_limits {libbody cellgrp out} {
    set cname [lindex $cellgrp 2 0]
    set i1 {}
    set i2 {}
    foreach p [::ixthal::liberty::find_all [lindex $cellgrp 3] group pin] {
        foreach tg [::ixthal::liberty::find_all [lindex $p 3] group timing] {
            foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                foreach g [::ixthal::liberty::find_all [lindex $tg 3] group $kind] {
                    set tb [::ixthal::liberty::table $g "$cname $kind"]
                    lappend i1 {*}[dict get $tb index_1]
                    lappend i2 {*}[dict get $tb index_2]
                }
            }
        }
    }
    if {![llength $i1]} { return [list 0 [list "cell $cname has no timing tables"]] }
    set smax [tcl::mathfunc::max {*}$i1]
    set lmax [tcl::mathfunc::max {*}$i2]
    set lmin [tcl::mathfunc::min {*}$i2]
    set checks {}
    lappend checks [list "library default_max_transition" [::ixthal::liberty::attr $libbody default_max_transition library] $smax "greatest slew index"]
    lappend checks [list "library default_max_capacitance" [::ixthal::liberty::attr $libbody default_max_capacitance library] $lmax "greatest load index"]
    foreach p [::ixthal::liberty::find_all [lindex $cellgrp 3] group pin] {
        set pb [lindex $p 3]
        set pn [lindex $p 2 0]
        if {![llength [::ixthal::liberty::find_all $pb attr direction]]} continue
        set dir [string trim [::ixthal::liberty::attr $pb direction] \"]
        if {$dir eq "input"} {
            lappend checks [list "$pn max_transition" [::ixthal::liberty::attr $pb max_transition "$cname/$pn"] $smax "greatest slew index"]
        } elseif {$dir eq "output"} {
            lappend checks [list "$pn max_capacitance" [::ixthal::liberty::attr $pb max_capacitance "$cname/$pn"] $lmax "greatest load index"]
            lappend checks [list "$pn min_capacitance" [::ixthal::liberty::attr $pb min_capacitance "$cname/$pn"] $lmin "least load index"]
        }
    }
    set bad {}
    foreach c $checks {
        lassign $c what v want idx
        if {![string is double -strict $v]} { lappend bad "$what '$v' is not a number"; continue }
        if {abs($v - $want) > 1e-9 * max(1.0, abs($want))} { lappend bad "$what $v is not the $idx $want" }
    }
    return [list [llength $checks] $bad]
}

# ---------------------------------------------------------------------------------------------
# One corner: the library's cell against the equation, the behaviour files of that corner (bdir:
# the behaviour run's folder of the corner) and the indices. Returns the GATE line.
proc ::ixthal::entries::judge_corner {subject libpath fn bdir numbers} {
    if {[catch {
        set tree [::ixthal::liberty::read_file $libpath]
        set lib [::ixthal::liberty::find_one $tree group library $libpath]
        set cg {}
        foreach c [::ixthal::liberty::find_all [lindex $lib 3] group cell] {
            if {[lindex $c 2 0] eq [dict get $fn name]} { lappend cg $c }
        }
        if {[llength $cg] != 1} { error "$libpath has [llength $cg] cells [dict get $fn name]" }
        set cg [lindex $cg 0]
        set st [function_of $cg [dict get $fn output]]
        set inv 0
        set what "function"
        if {$st eq {}} {
            set what "statetable and state_function"
            set st [statetable $cg]
            set inv [state_function $cg [dict get $fn output] [dict get $st node]]
        }
        set ip [::ixthal::liberty::find_all [lindex $cg 3] group pin]
        set found [expr {[dict get $st node] eq {}}]
        foreach p $ip {
            if {[dict get $st node] eq {}} {
                if {[string trim [::ixthal::liberty::attr [lindex $p 3] direction] \"] eq "internal"} {
                    error "cell with a function has an internal pin [lindex $p 2 0]"
                }
                continue
            }
            if {[lindex $p 2 0] eq [dict get $st node]} {
                set found 1
                set b [lindex $p 3]
                if {[string trim [::ixthal::liberty::attr $b direction] \"] ne "internal" ||
                    [string trim [::ixthal::liberty::attr $b internal_node] \"] ne [dict get $st node]} {
                    error "pin [dict get $st node] is not an internal pin naming internal_node [dict get $st node]"
                }
            }
        }
        if {!$found} { error "no internal pin [dict get $st node]" }
        lassign [judge_equation $fn $st $inv] ne be
        set lo [dict get $numbers behaviour logic_low_max_frac]
        set hi [dict get $numbers behaviour logic_high_min_frac]
        set deck [read_deck [readf [file join $bdir deck.sp] "behaviour deck"] [dict get $fn inputs]]
        set zs [regexp -all -inline {\S+} [readf [file join $bdir samples.txt] "behaviour samples"]]
        foreach z $zs { if {![string is double -strict $z]} { error "behaviour samples: '$z' is not a number" } }
        lassign [judge_behaviour $fn $st $inv $deck $zs $lo $hi] nb bb
        lassign [judge_limits [lindex $lib 3] $cg [dict get $fn output]] nl bl
        set bad [concat $be $bb $bl]
        set label [expr {$what eq "function" ? "function [dict get $st function]" : $what}]
        set fig "$label: $ne (vector, state) pairs against the threshold equation, $nb behaviour samples; $nl limits against the table indices"
    } err]} {
        return "GATE liberty-entries $subject FAIL [string map {\n { }} $err]"
    }
    if {[llength $bad]} {
        return "GATE liberty-entries $subject FAIL [llength $bad] problems: [join [lrange $bad 0 5] {; }] ($fig)"
    }
    return "GATE liberty-entries $subject PASS $fig"
}

# The whole gate: run the behaviour bench into <out>/behav, then judge every corner.
proc ::ixthal::entries::run {opts numbers} {
    variable root
    set cell [dict get $opts -cell]
    set corners [dict get $numbers corners]
    set lines {}
    set ok 1
    set bdir [file join [dict get $opts -out] entries $cell behav]
    if {[catch {
        set fn [::ixthal::resim::cell_fn $cell [dict get $opts -cells]]
        if {[dict get $opts -netlist] eq {}} { error "entries needs -netlist" }
        if {![file exists [dict get $opts -netlist]]} { error "netlist [dict get $opts -netlist] does not exist[::ixthal::stage::note [dict get $opts -netlist]]" }
        foreach cn [dict keys $corners] {
            if {$cn ni [dict get $numbers behaviour corners]} { error "corner $cn is not a behaviour corner" }
        }
        file delete -force $bdir
        file mkdir $bdir
        # behav.tcl (the cell's function from netlist/cells.json) exits non-zero when its own gate
        # fails; its files are judged here all the same, and a file it did not write is a FAIL below
        catch {exec [info nameofexecutable] [file join $root signoff behav.tcl] $cell -pex [dict get $opts -netlist] \
            -run $bdir > [file join $bdir behav.log] 2>@1}
    } err]} {
        foreach cn [dict keys $corners] { lappend lines "GATE liberty-entries $cell/$cn FAIL [string map {\n { }} $err]" }
        return [list 0 $lines]
    }
    dict for {cn corner} $corners {
        set line [judge_corner $cell/$cn [file join [dict get $opts -lib] [dict get $corner lib].lib] $fn [file join $bdir $cn] $numbers]
        lappend lines $line
        if {![string match "GATE liberty-entries $cell/$cn PASS *" $line]} { set ok 0 }
    }
    return [list $ok $lines]
}
