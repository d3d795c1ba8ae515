# LEF as the router needs it. Magic's `lef write` gives each pin the whole geometry of its net, on
# every layer it finds (GatPoly included), and the rest of the cell as OBS. A router uses only the
# routing metal, so geometry on other layers is dropped from PIN and OBS sections here. Each signal
# pin is its net's Metal1, and its Metal2 only inside the pin's zone (a rectangle around the pin's
# labelled spot, where the synthesiser keeps other nets' Metal2 away); the rest of the net's Metal2
# joins the OBS. A block router then reaches the pin at its spot, on Metal1 by a Via1 or on the
# net's Metal2 there, and never runs its own Metal2 into the cell's. VDD and VSS stay their rails.
#   zones: dict pin -> list of rectangles {x0 y0 x1 y1}
namespace eval ::ixthal::lef {}

proc ::ixthal::lef::metal_only {path keep zones} {
    set f [open $path r]; set lines [split [read $f] \n]; close $f
    set out {}
    set drop 0
    set pin {}
    set layer {}
    set moved {}
    set hdr {}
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
        # a signal pin's Metal2: inside the pin's zone it stays in the pin (its LAYER line written
        # before the first rectangle kept), elsewhere it moves to OBS
        if {$pin ne {} && $use eq "SIGNAL" && $layer eq "Metal2"} {
            if {[regexp {^\s*LAYER\s} $l]} { set hdr $l; continue }
            if {[regexp {^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $l -> x0 y0 x1 y1]} {
                set inzone 0
                if {[dict exists $zones $pin]} {
                    foreach z [dict get $zones $pin] {
                        lassign $z zx0 zy0 zx1 zy1
                        if {$x0 < $zx1 && $x1 > $zx0 && $y0 < $zy1 && $y1 > $zy0} { set inzone 1; break }
                    }
                }
                if {$inzone} {
                    if {$hdr ne {}} { lappend out $hdr; set hdr {} }
                    lappend out $l
                } else {
                    lappend moved $l
                }
                continue
            }
            error "lef: $path: unexpected line in the Metal2 of pin $pin: $l"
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
