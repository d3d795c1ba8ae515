# LEF as the router needs it. Magic's `lef write` gives each pin the whole geometry of its net, on
# every layer it finds (GatPoly included), and the rest of the cell as OBS. A router uses only the
# routing metal, so geometry on other layers is dropped from PIN and OBS sections here, leaving
# each pin as all of its net's Metal1 and Metal2 (no same-net OBS touching a pin).
namespace eval ::ixthal::lef {}

proc ::ixthal::lef::metal_only {path keep} {
    set f [open $path r]; set lines [split [read $f] \n]; close $f
    set out {}
    set drop 0
    foreach l $lines {
        if {[regexp {^\s*LAYER\s+(\S+)\s*;} $l -> layer]} {
            set drop [expr {$layer ni $keep}]
        } elseif {[regexp {^\s*END\b} $l]} {
            set drop 0
        }
        if {!$drop} { lappend out $l }
    }
    set f [open $path w]; puts -nonewline $f [join $out \n]; close $f
}
