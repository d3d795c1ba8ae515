# Ixthal sign-off helpers shared by the extraction (pex.tcl), behaviour (behav.tcl) and drive (drive.tcl)
# gates: spec/numbers.json access, a reader for the extracted SPICE subcircuit, the internal-node finder,
# the hysteresis reference model and the behaviour stimulus.
#
# API (namespace ::ixthal::bv):
#   root                                   -> repository root (the folder above signoff/)
#   numbers ?path?                         -> dict of spec/numbers.json (error naming the file)
#   num numbers key ?key ...?              -> a number from it (error naming the missing key)
#   cellfunc cell ?cells_json?             -> dict kind m weights inputs output of a threshold cell in cells.json
#                                             (kind inverter: kind inputs output, no m or weights)
#   spice_value text                       -> SI value of a SPICE number with suffix (error if not one)
#   spice_read path cell                   -> dict name ports devices caps (error naming file and line)
#   spice_parse text cell source           -> the same from text
#   find_internal devices output vdd vss   -> the one gate net of the output stage (error otherwise)
#   merge_parallel devices                 -> devices with parallel ones merged (w summed, count kept)
#   hyst_next m weights values z           -> Z' = f_data + Z * not f_null, 0/1 values
#   stimulus inputs                        -> list of input vectors, one input changing per step
#   expected m weights vectors             -> Z after each vector, from hyst_next (Z starts at 0)
#   properties m weights vectors           -> per sample the hysteresis property it exercises (alone,
#                                             partial, null_fall or -), and the properties required
#   gate_line gate subject ok figure       -> the "GATE ..." text

package require json
source [file join [file dirname [file normalize [info script]]] stage.tcl]

namespace eval ::ixthal::bv {
    variable here [file dirname [file normalize [info script]]]
    # Device models the gates accept: the kit's low-voltage MOS subcircuits.
    variable models {sg13_lv_nmos nmos sg13_lv_pmos pmos}
}

proc ::ixthal::bv::root {} {
    variable here
    return [file dirname $here]
}

proc ::ixthal::bv::readfile {path what} {
    if {![file exists $path]} { error "$what $path is missing[::ixthal::stage::note $path]" }
    if {![file readable $path]} { error "$what $path is not readable" }
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

proc ::ixthal::bv::numbers {{path {}}} {
    if {$path eq {}} { set path [file join [root] spec numbers.json] }
    set t [readfile $path "numbers file"]
    if {[catch {::json::json2dict $t} d]} {
        error "numbers file $path is not valid JSON ($d)"
    }
    dict set d __source $path
    return $d
}

# A number from the numbers dict; a missing key or a non-number stops with the key's dotted name.
proc ::ixthal::bv::num {numbers args} {
    set src [expr {[dict exists $numbers __source] ? [dict get $numbers __source] : "numbers"}]
    if {![dict exists $numbers {*}$args]} {
        error "$src has no key [join $args .]"
    }
    set v [dict get $numbers {*}$args]
    if {![string is double -strict $v]} {
        error "$src key [join $args .] is '$v', not a number"
    }
    return $v
}

# Threshold function of a cell from netlist/cells.json.
proc ::ixthal::bv::cellfunc {cell {path {}}} {
    if {$path eq {}} { set path [file join [root] netlist cells.json] }
    set t [readfile $path "cell list"]
    if {[catch {::json::json2dict $t} d]} { error "cell list $path is not valid JSON ($d)" }
    if {![dict exists $d cells $cell]} { error "cell list $path has no cell $cell" }
    set c [dict get $d cells $cell]
    if {[dict exists $c kind] && [dict get $c kind] eq "inverter"} {
        foreach k {inputs output} {
            if {![dict exists $c $k]} { error "cell list $path: cell $cell has no '$k'" }
        }
        if {[llength [dict get $c inputs]] != 1} { error "cell list $path: inverter $cell has inputs {[dict get $c inputs]}, not one" }
        return [dict create kind inverter inputs [dict get $c inputs] output [dict get $c output]]
    }
    foreach k {m weights inputs output} {
        if {![dict exists $c $k]} { error "cell list $path: cell $cell has no '$k' (not a threshold cell?)" }
    }
    set out [dict create kind threshold]
    foreach k {m weights inputs output} { dict set out $k [dict get $c $k] }
    if {[llength [dict get $out weights]] != [llength [dict get $out inputs]]} {
        error "cell list $path: cell $cell has [llength [dict get $out weights]] weights for [llength [dict get $out inputs]] inputs"
    }
    return $out
}

# SPICE number: 0.74u, 740n, 7.4e-07, 1.2f, 3meg. Returns the SI value as a double.
proc ::ixthal::bv::spice_value {text} {
    set t [string tolower [string trim $text]]
    if {![regexp {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[afpnumkgt]?)[a-z]*$} $t -> m s]} {
        error "'$text' is not a SPICE number"
    }
    set mult [dict get {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0 k 1e3 meg 1e6 g 1e9 t 1e12} $s]
    return [expr {double($m) * $mult}]
}

proc ::ixthal::bv::spice_read {path cell} {
    return [spice_parse [readfile $path "extracted netlist"] $cell $path]
}

# Parse the subcircuit CELL of a flat SPICE netlist. Accepted inside the subcircuit: comments, X-lines
# and M-lines calling the kit's sg13_lv_nmos / sg13_lv_pmos (4 nodes, then key=value parameters with
# w and l), and C-lines (2 nodes and a value). Anything else, a missing .ends, or a second definition of
# CELL stops with an error naming the file and line: an unparsed line is never skipped.
# Outside the subcircuit only comments, blank lines, .end and other .subckt blocks are allowed.
proc ::ixthal::bv::spice_parse {text cell source} {
    variable models
    # join continuation lines, keeping the first line number of each logical line
    set logical {}
    set ln 0
    foreach raw [split $text \n] {
        incr ln
        set line [string trimright $raw "\r"]
        if {[string index [string trimleft $line] 0] eq "+"} {
            if {[llength $logical] == 0} { error "$source line $ln: continuation with nothing before it" }
            set last [lindex $logical end]
            lset logical end 1 "[lindex $last 1] [string range [string trimleft $line] 1 end]"
            continue
        }
        lappend logical [list $ln $line]
    }
    set in {}
    set found 0
    set ports {}
    set devices {}
    set caps 0
    foreach item $logical {
        lassign $item ln line
        set t [string trim $line]
        if {$t eq {} || [string index $t 0] eq "*"} { continue }
        # an inline comment starts at a " $" (ext2spice writes "$ **FLOATING" after a capacitance to a
        # floating node); ngspice reads it the same way
        regsub {\s\$.*$} $t {} t
        set tok [regexp -all -inline {\S+} $t]
        set key [string tolower [lindex $tok 0]]
        if {$key eq ".subckt"} {
            if {$in ne {}} { error "$source line $ln: .subckt inside .subckt $in" }
            set in [lindex $tok 1]
            if {$in eq {}} { error "$source line $ln: .subckt without a name" }
            if {$in eq $cell} {
                if {$found} { error "$source line $ln: second definition of $cell" }
                set found 1
                set ports {}
                foreach p [lrange $tok 2 end] {
                    if {[string first = $p] >= 0} { error "$source line $ln: subcircuit parameters are not expected ($p)" }
                    lappend ports $p
                }
            }
            continue
        }
        if {$key eq ".ends"} {
            if {$in eq {}} { error "$source line $ln: .ends without .subckt" }
            set in {}
            continue
        }
        if {$key eq ".end"} { break }
        if {$in ne $cell} {
            if {$in eq {}} { error "$source line $ln: unexpected line outside a subcircuit: $t" }
            # lines of other subcircuits are not read
            continue
        }
        set letter [string tolower [string index $key 0]]
        switch -- $letter {
            x - m {
                # NAME d g s b MODEL key=value ...
                set nf 0
                foreach x $tok { if {[string first = $x] >= 0} { break }; incr nf }
                if {$nf != 6} { error "$source line $ln: device line is not NAME d g s b MODEL key=value ...: $t" }
                set model [lindex $tok 5]
                if {![dict exists $models $model]} {
                    error "$source line $ln: device [lindex $tok 0] calls '$model', not one of [dict keys $models]"
                }
                set d [dict create name [lindex $tok 0] model $model type [dict get $models $model] \
                    d [lindex $tok 1] g [lindex $tok 2] s [lindex $tok 3] b [lindex $tok 4]]
                set params [dict create]
                foreach kv [lrange $tok 6 end] {
                    if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $kv -> k v]} {
                        error "$source line $ln: device [lindex $tok 0] parameter '$kv' is not key=value"
                    }
                    dict set params [string tolower $k] $v
                }
                foreach k {w l} {
                    if {![dict exists $params $k]} { error "$source line $ln: device [lindex $tok 0] has no $k" }
                    if {[catch {spice_value [dict get $params $k]} si]} {
                        error "$source line $ln: device [lindex $tok 0] $k: $si"
                    }
                    if {$si <= 0} { error "$source line $ln: device [lindex $tok 0] $k is not positive" }
                    # microns
                    dict set d $k [expr {$si * 1e6}]
                }
                foreach k {m ng nf} {
                    if {[dict exists $params $k]} {
                        if {[catch {spice_value [dict get $params $k]} mv] || $mv < 1 || $mv != round($mv)} {
                            error "$source line $ln: device [lindex $tok 0] $k='[dict get $params $k]' is not a whole number"
                        }
                        dict set d $k [expr {int(round($mv))}]
                    }
                }
                dict set d params $params
                lappend devices $d
            }
            c {
                if {[llength $tok] != 4} { error "$source line $ln: capacitor line is not 'C n1 n2 value': $t" }
                if {[catch {spice_value [lindex $tok 3]} cv]} { error "$source line $ln: capacitor value: $cv" }
                if {$cv < 0} { error "$source line $ln: negative capacitance" }
                incr caps
            }
            default {
                error "$source line $ln: unparsed line: $t"
            }
        }
    }
    if {$in ne {}} { error "$source: .subckt $in has no .ends" }
    if {!$found} { error "$source: no subcircuit $cell" }
    if {[llength $devices] == 0} { error "$source: subcircuit $cell has no devices" }
    return [dict create name $cell ports $ports devices $devices caps $caps]
}

# The internal node: the gate net of the output stage, found from the netlist. The output stage is
# every device with one of d/s on the output and the other on a rail (PMOS to vdd, NMOS to vss), or
# with the other on a node from which a device of the same type and the same gate reaches that rail
# (two in series: the pull-up of a single-sided Schmitt stage, netlist/thgen.tcl stage schmitt).
# There must be at least one of each and they must share one gate net, which is not a port rail.
proc ::ixthal::bv::find_internal {devices output vdd vss} {
    set gates {}
    set np 0
    set nn 0
    foreach d $devices {
        set ds [list [dict get $d d] [dict get $d s]]
        set type [dict get $d type]
        set rail [expr {$type eq "pmos" ? $vdd : $vss}]
        set hit [expr {[lsort $ds] eq [lsort [list $output $rail]]}]
        if {!$hit && $output in $ds} {
            set mid [lindex $ds [expr {1 - [lsearch -exact $ds $output]}]]
            foreach e $devices {
                if {[dict get $e type] eq $type && [dict get $e g] eq [dict get $d g] && $mid ni [list $vdd $vss] &&
                    [lsort [list [dict get $e d] [dict get $e s]]] eq [lsort [list $mid $rail]]} { set hit 1; break }
            }
        }
        if {$hit} {
            lappend gates [dict get $d g]
            if {$type eq "pmos"} { incr np } else { incr nn }
        }
    }
    set gates [lsort -unique $gates]
    if {$np == 0 || $nn == 0} {
        error "no output stage: $np PMOS from $output to $vdd, $nn NMOS from $output to $vss"
    }
    if {[llength $gates] != 1} {
        error "output stage gates on [llength $gates] nets ([join $gates {, }]), not one internal node"
    }
    set x [lindex $gates 0]
    if {$x in [list $output $vdd $vss]} {
        error "output stage gate net is $x"
    }
    return $x
}

# Merge parallel devices: same type and gate, same {d s} pair. w is summed, count records how many.
proc ::ixthal::bv::merge_parallel {devices} {
    set order {}
    set merged [dict create]
    foreach d $devices {
        set k [list [dict get $d type] [dict get $d g] [lsort [list [dict get $d d] [dict get $d s]]]]
        set mult 1
        if {[dict exists $d m]} { set mult [dict get $d m] }
        if {[dict exists $merged $k]} {
            set e [dict get $merged $k]
            dict set e w [expr {[dict get $e w] + $mult * [dict get $d w]}]
            dict set e count [expr {[dict get $e count] + $mult}]
            dict set merged $k $e
        } else {
            set e $d
            dict set e w [expr {$mult * [dict get $d w]}]
            dict set e count $mult
            dict set merged $k $e
            lappend order $k
        }
    }
    set out {}
    foreach k $order { lappend out [dict get $merged $k] }
    return $out
}

# The threshold function with hysteresis, written out independently of netlist/thfunc.tcl:
# f_data = (sum w_i x_i >= m), f_null = (every x_i = 0), Z' = f_data + Z * not f_null.
proc ::ixthal::bv::hyst_next {m weights values z} {
    if {[llength $values] != [llength $weights]} {
        error "[llength $values] input values for [llength $weights] weights"
    }
    set sum 0
    set any 0
    foreach w $weights v $values {
        if {$v ne "0" && $v ne "1"} { error "input value '$v' is not 0 or 1" }
        incr sum [expr {$w * $v}]
        if {$v} { set any 1 }
    }
    set fdata [expr {$sum >= $m}]
    set fnull [expr {!$any}]
    return [expr {($fdata || ($z && !$fnull)) ? 1 : 0}]
}

proc ::ixthal::bv::permutations {l} {
    if {[llength $l] <= 1} { return [list $l] }
    set out {}
    for {set i 0} {$i < [llength $l]} {incr i} {
        set x [lindex $l $i]
        foreach p [permutations [lreplace $l $i $i]] { lappend out [linsert $p 0 $x] }
    }
    return $out
}

# Stimulus: start with all inputs low, then DATA/NULL cycles: raise the inputs one at a time in an order
# p, then lower them one at a time in an order q. The orders: every permutation for up to 3 inputs,
# for 4 inputs the rotations of the input order and of its reverse; q is p or p reversed. For TH22 this
# is rise A,B / B,A and fall A,B / B,A in all four pairings (16 steps). One input changes per step.
proc ::ixthal::bv::stimulus {inputs} {
    set n [llength $inputs]
    set idx {}
    for {set i 0} {$i < $n} {incr i} { lappend idx $i }
    if {$n <= 3} {
        set orders [permutations $idx]
    } else {
        set orders {}
        foreach base [list $idx [lreverse $idx]] {
            for {set r 0} {$r < $n} {incr r} {
                lappend orders [concat [lrange $base $r end] [lrange $base 0 [expr {$r - 1}]]]
            }
        }
    }
    set pairs {}
    foreach p $orders {
        foreach q [list $p [lreverse $p]] {
            if {[list $p $q] ni $pairs} { lappend pairs [list $p $q] }
        }
    }
    set v [lrepeat $n 0]
    set out [list $v]
    foreach pq $pairs {
        lassign $pq p q
        foreach i $p { lset v $i 1; lappend out $v }
        foreach i $q { lset v $i 0; lappend out $v }
    }
    return $out
}

proc ::ixthal::bv::expected {m weights vectors} {
    set z 0
    set out {}
    foreach v $vectors {
        set z [hyst_next $m $weights $v $z]
        lappend out $z
    }
    return $out
}

proc ::ixthal::bv::gate_line {gate subject ok figure} {
    return "GATE $gate $subject [expr {$ok ? "PASS" : "FAIL"}] $figure"
}

# The hysteresis properties each sample of a stimulus exercises, from the vectors and hyst_next:
#   alone      exactly one input high, its weight below m, the vector before it all low: Z must stay 0
#              (the output does not rise on one input alone)
#   partial    Z was 1 before, the weighted sum is below m and some input is still high: Z must hold 1
#              (the output holds through partial release)
#   null_fall  every input low and Z was 1 before: Z must fall (it falls once every input is low; the
#              partial samples show it does not fall before)
#   -          none of these
# Returns dict tags (one per vector) and required (the properties a gate with hysteresis must
# exercise: all three when some weight is below m; for a static cell, where every input alone reaches
# m, nothing is held and none is required).
proc ::ixthal::bv::properties {m weights vectors} {
    set exp [expected $m $weights $vectors]
    set tags {}
    set prev {}
    set zprev 0
    foreach v $vectors z $exp {
        set sum 0
        set high 0
        set lone {}
        foreach w $weights x $v {
            if {$x} { incr sum $w; incr high; set lone $w }
        }
        set allprev [expr {$prev ne {} && [lsearch -exact $prev 1] < 0}]
        if {$high == 1 && $lone < $m && $allprev} {
            lappend tags alone
        } elseif {$zprev == 1 && $sum < $m && $high > 0} {
            lappend tags partial
        } elseif {$zprev == 1 && $high == 0} {
            lappend tags null_fall
        } else {
            lappend tags -
        }
        set prev $v
        set zprev $z
    }
    set required {}
    foreach w $weights { if {$w < $m} { set required {alone partial null_fall}; break } }
    return [dict create tags $tags required $required]
}
