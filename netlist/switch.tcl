# Ixthal switch-level evaluator.
# Each MOS device is a switch between its d and s nodes: an NMOS conducts when its gate is 1, a PMOS
# when its gate is 0. Given the gate values, reach finds the rails a node connects to through
# conducting devices (paths stop at a rail; they do not pass through it).
#
# The device list is generic: each item is {type d g s ...}; type is nmos or pmos, or any name ending
# in nmos/pmos (sg13_lv_nmos, sg13_lv_pmos), so an extracted netlist's devices can be used as they are.
# A device on the explored path whose gate has no value, or whose type is neither, stops the evaluation
# with an error (an undecided result is never a pass).
#
# API:
#   ::ixthal::switch::reach devices values node rails    -> sorted list of the rails node connects to
#   ::ixthal::switch::gnet_reach g values z ?networks?   -> the same for a .gnet dict (node X, its supplies),
#                                                          values: one 0/1 per input; z: value of the output
#   ::ixthal::switch::expected m weights values z        -> hi (X to VDD) or lo (X to VSS): the one rail X
#                                                          must reach in a threshold gate with hysteresis
#   ::ixthal::switch::drive_table devices inputs output internal vdd vss
#                                                        -> {vector z rails} for every input vector and z in 0 1
#   ::ixthal::switch::drive_check devices inputs output internal vdd vss
#                                                        -> the rows of drive_table where X does not reach exactly one rail

source [file join [file dirname [info script]] thfunc.tcl]
source [file join [file dirname [info script]] gnet.tcl]

namespace eval ::ixthal::switch {}

proc ::ixthal::switch::kind {type} {
    if {[string match -nocase *nmos $type]} { return n }
    if {[string match -nocase *pmos $type]} { return p }
    error "switch: device type '$type' is neither nmos nor pmos"
}

proc ::ixthal::switch::reach {devices values node rails} {
    if {$node in $rails} {
        error "switch: start node $node is a rail"
    }
    # index devices by their d and s nodes
    set adj [dict create]
    set i 0
    foreach dev $devices {
        if {[llength $dev] < 4} {
            error "switch: device '$dev' is not {type d g s}"
        }
        lassign $dev type d g s
        dict lappend adj $d $i
        if {$s ne $d} { dict lappend adj $s $i }
        incr i
    }
    set seen [dict create $node 1]
    set queue [list $node]
    set hit {}
    while {[llength $queue]} {
        set queue [lassign $queue n]
        if {$n in $rails} {
            lappend hit $n
            continue
        }
        if {![dict exists $adj $n]} { continue }
        foreach i [dict get $adj $n] {
            lassign [lindex $devices $i] type d g s
            set k [kind $type]
            if {![dict exists $values $g]} {
                error "switch: gate node '$g' of device [lindex $devices $i] has no value"
            }
            set v [dict get $values $g]
            if {$v ne "0" && $v ne "1"} {
                error "switch: gate node '$g' has value '$v', not 0 or 1"
            }
            set on [expr {($k eq "n" && $v == 1) || ($k eq "p" && $v == 0)}]
            if {!$on} { continue }
            set other [expr {$d eq $n ? $s : $d}]
            if {![dict exists $seen $other]} {
                dict set seen $other 1
                lappend queue $other
            }
        }
    }
    return [lsort -unique $hit]
}

# Rails node X of a .gnet connects to, for input values (list, in input order) and output value z.
proc ::ixthal::switch::gnet_reach {g values z {networks {}}} {
    set inputs [dict get $g inputs]
    if {[llength $values] != [llength $inputs]} {
        error "switch: [llength $values] values for inputs $inputs"
    }
    set vals [dict create [dict get $g output] $z]
    foreach n $inputs v $values { dict set vals $n $v }
    return [reach [::ixthal::gnet::devices $g $networks] $vals [dict get $g internal] [dict get $g supplies]]
}

# Which rail X must be driven to (hi = VDD, lo = VSS) in a threshold gate with hysteresis:
# f = 1 -> lo (Z goes high); all inputs 0 -> hi (Z goes low); otherwise the held state (z = 0 -> hi).
proc ::ixthal::switch::expected {m weights values z} {
    if {[::ixthal::thfunc::eval $m $weights $values]} { return lo }
    if {[lsearch -exact $values 1] < 0} { return hi }
    return [expr {$z ? "lo" : "hi"}]
}

proc ::ixthal::switch::drive_table {devices inputs output internal vdd vss} {
    set rows {}
    foreach vec [::ixthal::thfunc::vectors [llength $inputs]] {
        foreach z {0 1} {
            set vals [dict create $output $z]
            foreach n $inputs v $vec { dict set vals $n $v }
            lappend rows [list $vec $z [reach $devices $vals $internal [list $vdd $vss]]]
        }
    }
    return $rows
}

proc ::ixthal::switch::drive_check {devices inputs output internal vdd vss} {
    set bad {}
    foreach row [drive_table $devices $inputs $output $internal $vdd $vss] {
        if {[llength [lindex $row 2]] != 1} { lappend bad $row }
    }
    return $bad
}
