# Reader for the gate netlist (.gnet) that netlist/thgen.tcl writes (format: docs/ARCHITECTURE.md).
namespace eval ::ixthal::gnet {}

# Returns a dict: cell, function, inputs, output, internal, supplies, devices (list of dicts with
# name, type, d, g, s, b, w, l, network). Any unknown record or missing field stops with an error.
proc ::ixthal::gnet::read {path} {
    if {![file readable $path]} { error "gnet: cannot read $path" }
    set f [open $path r]
    set lines [split [::read $f] \n]
    close $f
    set g [dict create devices {} path $path]
    set n 0
    foreach line $lines {
        incr n
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        # a trailing ';# comment' is allowed
        set semi [string first ";#" $t]
        if {$semi >= 0} { set t [string trim [string range $t 0 $semi-1]] }
        if {[catch {llength $t}]} { error "gnet: $path line $n is not a Tcl list" }
        set key [lindex $t 0]
        switch -- $key {
            cell - output - internal - kind { dict set g $key [lindex $t 1] }
            function { dict set g function [lrange $t 1 end] }
            inputs - supplies { dict set g $key [lrange $t 1 end] }
            device {
                set d [dict create name [lindex $t 1] type [lindex $t 2]]
                set rest [lrange $t 3 end]
                if {[llength $rest] % 2} { error "gnet: $path line $n: odd key/value list" }
                set d [dict merge $d $rest]
                foreach k {d g s b w l network} {
                    if {![dict exists $d $k]} { error "gnet: $path line $n: device lacks '$k'" }
                }
                if {[dict get $d type] ni {nmos pmos}} {
                    error "gnet: $path line $n: device type '[dict get $d type]' is neither nmos nor pmos"
                }
                dict lappend g devices $d
            }
            default { error "gnet: $path line $n: unknown record '$key'" }
        }
    }
    foreach k {cell inputs output supplies} {
        if {![dict exists $g $k]} { error "gnet: $path has no '$k' record" }
    }
    return $g
}
