# Ixthal threshold functions: checks, evaluation and the series-parallel form.
#
# A threshold function is f(x) = (sum_i w_i * x_i >= m) with integer threshold m and integer
# weights w_1..w_n (n <= 4), each input 0 or 1. The gate built from it (netlist/thgen.tcl)
# switches its output high when f = 1 and low only when every input is 0 (hysteresis).
# A weight above m gives the same function as a weight of m (that input reaches m alone either way):
# check accepts it and clamp takes it down to m.
#
# API (used by thgen.tcl, the tests and later stages):
#   ::ixthal::thfunc::check m weights ?inputs? ?output?  -> error naming the field, or nothing
#   ::ixthal::thfunc::clamp m weights                     -> weights with each w_i above m taken as m
#   ::ixthal::thfunc::is_static m weights                 -> 1 when every (clamped) weight equals m
#   ::ixthal::thfunc::eval m weights values               -> 0 or 1
#   ::ixthal::thfunc::sp m weights inputs                 -> series-parallel tree of f
#   ::ixthal::thfunc::dual tree                           -> series/parallel dual of a tree
#   ::ixthal::thfunc::text tree                           -> text form, e.g. A*(B+C)+B*C
#   ::ixthal::thfunc::name m weights                      -> THmn[Ww1w2..], e.g. TH22, TH34W2
#   ::ixthal::thfunc::vectors n                           -> all 2^n input vectors, fixed order
#
# A tree is one of: {var NAME}, {and {T1 T2 ...}}, {or {T1 T2 ...}}, {const 0}, {const 1}.

namespace eval ::ixthal::thfunc {
    # At most this many inputs: the issue's limit for the generator (n <= 4).
    variable max_inputs 4
    # Names the generated netlist uses for its own nodes; an input or output may not take them.
    variable reserved {X VDD VSS}
}

# Strict decimal integer (no fraction, no exponent, no hex, no octal surprise).
proc ::ixthal::thfunc::int_value {field what v} {
    if {![regexp {^\s*[+-]?[0-9]+\s*$} $v]} {
        error "threshold function: field $field: $what '$v' is not an integer"
    }
    scan [string trim $v] %d n
    return $n
}

# Refuse a malformed function with a message naming the field (threshold, weights, inputs, output).
proc ::ixthal::thfunc::check {m weights {inputs {}} {output {}}} {
    variable max_inputs
    variable reserved
    if {[catch {llength $weights} nw]} {
        error "threshold function: field weights: '$weights' is not a list"
    }
    if {$nw == 0} {
        error "threshold function: field weights: no weights (at least one input is needed)"
    }
    set mi [int_value threshold "threshold" $m]
    if {$mi <= 0} {
        error "threshold function: field threshold: $mi is zero or negative"
    }
    set ws {}
    set i 0
    foreach w $weights {
        incr i
        set wi [int_value weights "weight $i" $w]
        if {$wi <= 0} {
            error "threshold function: field weights: weight $i is $wi, zero or negative"
        }
        lappend ws $wi
    }
    if {$nw > $max_inputs} {
        error "threshold function: field inputs: $nw inputs, more than $max_inputs"
    }
    if {$inputs ne {}} {
        if {[catch {llength $inputs} ni]} {
            error "threshold function: field inputs: '$inputs' is not a list"
        }
        if {$ni != $nw} {
            error "threshold function: field inputs: $ni input names for $nw weights"
        }
        set seen {}
        foreach n $inputs {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $n]} {
                error "threshold function: field inputs: '$n' is not a plain name (letter, then letters, digits, _)"
            }
            if {$n in $reserved || [regexp {^n[0-9]+$} $n]} {
                error "threshold function: field inputs: '$n' is a name the netlist keeps for its own nodes"
            }
            if {$n in $seen} {
                error "threshold function: field inputs: '$n' appears twice"
            }
            lappend seen $n
        }
    }
    if {$output ne {}} {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $output]} {
            error "threshold function: field output: '$output' is not a plain name"
        }
        if {$output in $reserved || [regexp {^n[0-9]+$} $output]} {
            error "threshold function: field output: '$output' is a name the netlist keeps for its own nodes"
        }
        if {$output in $inputs} {
            error "threshold function: field output: '$output' is also an input"
        }
    }
    set sum 0
    foreach w $ws { incr sum $w }
    if {$mi > $sum} {
        error "threshold function: field threshold: $mi is above the sum of weights ($sum)"
    }
    # A weight above the threshold is not refused: such an input reaches the threshold alone, as it
    # would with weight m, so the function is the same (clamp gives the weights the generator builds).
    return
}

# Weights with each weight above the threshold taken as the threshold: min(w_i, m). The function is
# the same. Integers are read strictly, as check reads them; call check first for the messages.
proc ::ixthal::thfunc::clamp {m weights} {
    set mi [int_value threshold "threshold" $m]
    set out {}
    set i 0
    foreach w $weights {
        incr i
        set wi [int_value weights "weight $i" $w]
        lappend out [expr {$wi > $mi ? $mi : $wi}]
    }
    return $out
}

# 1 when every input alone reaches the threshold (every clamped weight equals m): f is then the OR
# of the inputs, f = 1 exactly when some input is 1, which is also when the NULL condition (every
# input 0) is false. The gate has nothing to hold and is built in static form (netlist/thgen.tcl).
proc ::ixthal::thfunc::is_static {m weights} {
    set mi [int_value threshold "threshold" $m]
    foreach w [clamp $m $weights] {
        if {$w != $mi} { return 0 }
    }
    return 1
}

# f(values) for threshold m and weights; values is a list of 0/1, one per weight.
proc ::ixthal::thfunc::eval {m weights values} {
    if {[llength $values] != [llength $weights]} {
        error "threshold function: [llength $values] values for [llength $weights] weights"
    }
    set s 0
    foreach w $weights v $values {
        if {$v ne "0" && $v ne "1"} {
            error "threshold function: input value '$v' is not 0 or 1"
        }
        incr s [expr {$w * $v}]
    }
    return [expr {$s >= $m ? 1 : 0}]
}

# All 2^n input vectors, first input most significant, counting up from all zeros.
proc ::ixthal::thfunc::vectors {n} {
    set out {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set v {}
        for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
            lappend v [expr {($k >> $i) & 1}]
        }
        lappend out $v
    }
    return $out
}

# Flatten one level: children of the same kind merge into the parent.
proc ::ixthal::thfunc::mk {kind children} {
    set flat {}
    foreach c $children {
        if {[lindex $c 0] eq $kind} {
            lappend flat {*}[lindex $c 1]
        } else {
            lappend flat $c
        }
    }
    if {[llength $flat] == 1} { return [lindex $flat 0] }
    return [list $kind $flat]
}

# Series-parallel form by a fixed factoring (Shannon expansion on one input x):
#   f = x * f|x=1 + f|x=0
# where x is the remaining input with the largest weight (the first in input order on a tie), with the
# simplifications f|x=1 == 1 -> x alone, f|x=1 == 0 -> term dropped, f|x=0 == 0 -> term dropped, and
# same-kind nesting flattened. Both cofactors are again threshold functions on the other inputs.
# TH23 gives A*(B+C)+B*C, TH34W2 (weights 2 1 1 1) A*(B+C+D)+B*C*D.
# Splitting on the heaviest input keeps the form free of absorbed terms: a product term x*p of
# x*f|x=1 could only be covered by a term q of f|x=0 if q = p, and then p would reach m on its own,
# which a minimal term of threshold m-w_x cannot do when w_x is the largest weight. (Splitting on the
# first input instead gives C*(A+B) as A*(B*C+C)+B*C for weights 1 1 2, m = 3.)
# A weight-w input appears as one transistor in each product term it enters.
proc ::ixthal::thfunc::sp {m weights inputs} {
    set sum 0
    foreach w $weights { incr sum $w }
    if {$m <= 0} { return {const 1} }
    if {$m > $sum} { return {const 0} }
    # the heaviest input, first on a tie
    set k 0
    for {set i 1} {$i < [llength $weights]} {incr i} {
        if {[lindex $weights $i] > [lindex $weights $k]} { set k $i }
    }
    set x [lindex $inputs $k]
    set w [lindex $weights $k]
    set rw [lreplace $weights $k $k]
    set ri [lreplace $inputs $k $k]
    set f1 [sp [expr {$m - $w}] $rw $ri]
    set f0 [sp $m $rw $ri]
    set terms {}
    switch -- $f1 {
        {const 1} { lappend terms [list var $x] }
        {const 0} { }
        default   { lappend terms [mk and [list [list var $x] $f1]] }
    }
    if {$f0 ne {const 0}} { lappend terms $f0 }
    if {[llength $terms] == 0} { return {const 0} }
    return [mk or $terms]
}

# Series/parallel dual (and <-> or). A PMOS network of the dual of f conducts exactly when f = 0.
proc ::ixthal::thfunc::dual {tree} {
    lassign $tree kind arg
    switch -- $kind {
        var   { return $tree }
        const { return [list const [expr {1 - $arg}]] }
        and   { set k or }
        or    { set k and }
        default { error "threshold function: unknown tree node '$kind'" }
    }
    set cs {}
    foreach c $arg { lappend cs [dual $c] }
    return [list $k $cs]
}

# Text form: * for series (and), + for parallel (or).
proc ::ixthal::thfunc::text {tree} {
    lassign $tree kind arg
    switch -- $kind {
        var   { return $arg }
        const { return $arg }
        and {
            set parts {}
            foreach c $arg {
                set t [text $c]
                if {[lindex $c 0] eq "or"} { set t "($t)" }
                lappend parts $t
            }
            return [join $parts *]
        }
        or {
            set parts {}
            foreach c $arg { lappend parts [text $c] }
            return [join $parts +]
        }
    }
    error "threshold function: unknown tree node '$kind'"
}

# Number of leaves (transistors) in a tree.
proc ::ixthal::thfunc::leaves {tree} {
    lassign $tree kind arg
    switch -- $kind {
        var   { return 1 }
        const { return 0 }
        default {
            set n 0
            foreach c $arg { incr n [leaves $c] }
            return $n
        }
    }
}

# Truth value of a tree for a dict name -> 0/1.
proc ::ixthal::thfunc::tree_eval {tree values} {
    lassign $tree kind arg
    switch -- $kind {
        var   { return [dict get $values $arg] }
        const { return $arg }
        and   { foreach c $arg { if {![tree_eval $c $values]} { return 0 } }; return 1 }
        or    { foreach c $arg { if {[tree_eval $c $values]} { return 1 } }; return 0 }
    }
    error "threshold function: unknown tree node '$kind'"
}

# Name in the paper's convention THmn[Ww1..wR]: the weights up to the last weight above 1.
proc ::ixthal::thfunc::name {m weights} {
    set n [llength $weights]
    set last -1
    set i 0
    foreach w $weights {
        if {$w > 1} { set last $i }
        incr i
    }
    set s "TH$m$n"
    if {$last >= 0} {
        append s W [join [lrange $weights 0 $last] {}]
    }
    return $s
}
