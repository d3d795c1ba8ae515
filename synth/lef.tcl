# LEF as the router needs it. Magic's `lef write` gives each pin the whole geometry of its net, on
# every layer it finds (GatPoly included), and the rest of the cell as OBS. A router uses only the
# routing metal, so geometry on other layers is dropped from PIN and OBS sections here. Each signal
# pin is its net's Metal1; the net's Metal2 joins the OBS, so a block router reaches the pin with a
# Via1 on Metal1 (the synthesiser keeps the Metal2 above the pin's labelled spot free) and never
# runs its own Metal2 into the cell's. VDD and VSS stay their rails' Metal1.
namespace eval ::ixthal::lef {}

proc ::ixthal::lef::metal_only {path keep} {
    set f [open $path r]; set lines [split [read $f] \n]; close $f
    set out {}
    set drop 0
    set pin {}
    set layer {}
    set moved {}
    foreach l $lines {
        if {[regexp {^\s*PIN\s+(\S+)} $l -> name]} { set pin $name; set use {} }
        if {$pin ne {} && [regexp {^\s*USE\s+(\S+)\s*;} $l -> u]} { set use $u }
        if {$pin ne {} && [regexp "^\\s*END\\s+[string map {. \\.} $pin]\\s*\$" $l]} { set pin {} }
        if {[regexp {^\s*LAYER\s+(\S+)\s*;} $l -> layer]} {
            set drop [expr {$layer ni $keep}]
        } elseif {[regexp {^\s*END(\s|$)} $l]} {
            set drop 0
            set layer {}
        }
        if {$drop} continue
        # a signal pin is its net's Metal1 only: the net's Metal2 is obstruction, so that a router
        # reaches the pin through a Via1 on Metal1 and never runs into the cell's own Metal2
        if {$pin ne {} && $use eq "SIGNAL" && $layer eq "Metal2"} {
            if {[regexp {^\s*RECT\s} $l]} { lappend moved $l }
            continue
        }
        if {[regexp {^\s*OBS\s*$} $l] && [llength $moved]} {
            lappend out $l "      LAYER Metal2 ;" {*}$moved
            set moved {}
            continue
        }
        if {[regexp {^END\s+\S+\s*$} $l] && ![regexp {^END\s+LIBRARY} $l] && [llength $moved]} {
            lappend out "  OBS" "      LAYER Metal2 ;" {*}$moved "  END"
            set moved {}
        }
        lappend out $l
    }
    set f [open $path w]; puts -nonewline $f [join $out \n]; close $f
}
