# Ixthal gate netlist (.gnet): reader and writer.
# Format (docs/ARCHITECTURE.md): a Tcl-list text file, one record per line, a line whose first
# non-blank character is # is a comment. Records:
#   cell NAME
#   function M {W1 .. Wn}
#   inputs I1 .. In
#   output Z
#   internal X
#   kind inverter   (an inverter: no function and no internal record)
#   supplies VDD VSS
#   device NAME pmos|nmos d D g G s S b B w W l L network NET
#
# API:
#   ::ixthal::gnet::read path      -> dict: cell m weights inputs output internal supplies devices
#                                      (devices: list of dicts name type d g s b w l network)
#   ::ixthal::gnet::parse text ?source?  -> the same, from text
#   ::ixthal::gnet::text g ?comments?    -> text of a .gnet
#   ::ixthal::gnet::devices g ?networks? -> list of {type d g s}, optionally only the named networks

namespace eval ::ixthal::gnet {
    # schmitt_s: Ms of a single-sided Schmitt output stage (netlist/thgen.tcl, stage schmitt)
    variable networks {go_null hold_null go_data hold_data fb_p fb_n out_p out_n schmitt_s}
    variable ptype    {go_null pmos hold_null pmos fb_p pmos out_p pmos
                       go_data nmos hold_data nmos fb_n nmos out_n nmos schmitt_s pmos}
    variable dkeys    {d g s b w l network}
}

proc ::ixthal::gnet::read {path} {
    if {![file readable $path]} {
        error "gnet: cannot read $path"
    }
    set f [open $path r]
    set text [::read $f]
    close $f
    return [parse $text $path]
}

proc ::ixthal::gnet::parse {text {source gnet}} {
    variable networks
    variable ptype
    variable dkeys
    set g [dict create devices {}]
    set ln 0
    set names {}
    foreach line [split $text \n] {
        incr ln
        set t [string trim $line]
        if {$t eq {} || [string index $t 0] eq "#"} { continue }
        if {[catch {llength $t} n]} {
            error "gnet: $source line $ln is not a Tcl list: $line"
        }
        set rec [lindex $t 0]
        set args [lrange $t 1 end]
        switch -- $rec {
            kind {
                if {$args ne "inverter"} { error "gnet: $source line $ln: kind '$args' is not inverter (a threshold gate has no kind record): $line" }
                dict set g kind inverter
            }
            cell - output - internal {
                if {[llength $args] != 1} { error "gnet: $source line $ln: $rec takes one name: $line" }
                dict set g $rec [lindex $args 0]
            }
            function {
                if {[llength $args] != 2} { error "gnet: $source line $ln: function takes M and a weight list: $line" }
                dict set g m [lindex $args 0]
                dict set g weights [lindex $args 1]
            }
            inputs {
                if {[llength $args] < 1} { error "gnet: $source line $ln: inputs without names" }
                dict set g inputs $args
            }
            supplies {
                if {[llength $args] != 2} { error "gnet: $source line $ln: supplies takes VDD and VSS names: $line" }
                dict set g supplies $args
            }
            device {
                if {[llength $args] != 16} {
                    error "gnet: $source line $ln: device needs NAME TYPE and d g s b w l network: $line"
                }
                set name [lindex $args 0]
                set type [lindex $args 1]
                if {$type ni {pmos nmos}} { error "gnet: $source line $ln: device $name type '$type' is not pmos or nmos" }
                if {$name in $names} { error "gnet: $source line $ln: device $name appears twice" }
                lappend names $name
                set kv [lrange $args 2 end]
                set d [dict create name $name type $type]
                foreach {k v} $kv {
                    if {$k ni $dkeys} { error "gnet: $source line $ln: device $name has unknown key '$k'" }
                    if {[dict exists $d $k]} { error "gnet: $source line $ln: device $name repeats key '$k'" }
                    dict set d $k $v
                }
                foreach k $dkeys {
                    if {![dict exists $d $k]} { error "gnet: $source line $ln: device $name lacks key '$k'" }
                }
                foreach k {w l} {
                    if {![string is double -strict [dict get $d $k]] || [dict get $d $k] <= 0} {
                        error "gnet: $source line $ln: device $name $k '[dict get $d $k]' is not a positive number"
                    }
                }
                set net [dict get $d network]
                if {$net ni $networks} { error "gnet: $source line $ln: device $name network '$net' is not one of $networks" }
                if {[dict get $ptype $net] ne $type} {
                    error "gnet: $source line $ln: device $name is $type but network $net holds [dict get $ptype $net] devices"
                }
                dict lappend g devices $d
            }
            default {
                error "gnet: $source line $ln: unknown record '$rec'"
            }
        }
    }
    set need {cell m weights inputs output internal supplies}
    if {[dict exists $g kind]} { set need {cell inputs output supplies} }
    foreach k $need {
        if {![dict exists $g $k]} {
            error "gnet: $source has no '[expr {$k in {m weights} ? "function" : $k}]' record"
        }
    }
    if {[llength [dict get $g devices]] == 0} {
        error "gnet: $source has no device records"
    }
    return $g
}

# Text of a .gnet; comments is a list of lines written as # comments after the first line.
proc ::ixthal::gnet::text {g {comments {}}} {
    variable dkeys
    set out {}
    foreach c $comments { lappend out "# $c" }
    lappend out [list cell [dict get $g cell]]
    set inv [expr {[dict exists $g kind] && [dict get $g kind] eq "inverter"}]
    if {$inv} { lappend out [list kind inverter] }
    if {!$inv} { lappend out [list function [dict get $g m] [dict get $g weights]] }
    lappend out [list inputs {*}[dict get $g inputs]]
    lappend out [list output [dict get $g output]]
    if {!$inv} { lappend out [list internal [dict get $g internal]] }
    lappend out [list supplies {*}[dict get $g supplies]]
    foreach d [dict get $g devices] {
        set r [list device [dict get $d name] [dict get $d type]]
        foreach k $dkeys { lappend r $k [dict get $d $k] }
        lappend out $r
    }
    return "[join $out \n]\n"
}

# Devices as {type d g s} for the switch-level evaluator, optionally only some networks.
proc ::ixthal::gnet::devices {g {networks {}}} {
    set out {}
    foreach d [dict get $g devices] {
        if {$networks ne {} && [dict get $d network] ni $networks} { continue }
        lappend out [list [dict get $d type] [dict get $d d] [dict get $d g] [dict get $d s]]
    }
    return $out
}
