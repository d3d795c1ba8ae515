#!/usr/bin/env tclsh
# Ixthal DC test of a cell without logic (specification S14.DC_TEST): the stated test for fill cells,
# which the kit's LVS deck cannot compare (it extracts no circuit from a cell without devices).
#
#   tclsh signoff/dc.tcl CELL -mag FILE -out DIR
#
# Runs Magic's extractor (the kit's magicrc, extract style ngspice(), `extract all`) on the layout FILE
# (the synthesiser's build/<CELL>/<CELL>.mag) into DIR and reads the extracted netlist, DIR/<CELL>.ext:
#   - no device ("device" or "fet" line): the cell has no transistor, diode, resistor or capacitor
#     device;
#   - exactly two nets (node and substrate lines, names joined by the equiv lines), one named VDD and
#     the other VSS: the rails are not shorted (a short joins both names into one net) and there is no
#     other net (a floating shape, a well or a tie not on its rail shows up as one);
#   - ports VDD and VSS and no other;
#   - no subcell (a "use" line): a subcell's devices and nets would be in its own file, which this
#     test does not read;
#   - every line of the file is one of the kinds Magic 8.3 writes (below); any other line fails.
# Prints GATE dc CELL PASS|FAIL <figure> and exits 0 only on PASS. A missing layout, a missing tool,
# a Magic run that stops early or an .ext file it did not write is a FAIL.
#
# Magic runs a batch script that signoff/magic_extract.tcl writes into the run folder.

source [file join [file dirname [file normalize [info script]]] magic_extract.tcl]

namespace eval ::ixthal::dc {
    # the rails of every cell (the template's rail labels; the CDL's ports of a fill cell)
    variable rails {VDD VSS}
    # line kinds of Magic 8.3's .ext format; "use", "device" and "fet" are read and judged below
    variable kinds {timestamp version tech style scale resistclasses parameters port node substrate equiv
                    cap subcap attr killnode merge distance resist use device fet}
}

proc ::ixthal::dc::readfile {path what} {
    if {![file exists $path]} { error "$what $path is missing" }
    set f [open $path]; set t [read $f]; close $f
    return $t
}

# The root of x in a union-find dict (name -> parent).
proc ::ixthal::dc::find {p x} {
    while {[dict get $p $x] ne $x} { set x [dict get $p $x] }
    return $x
}

# The verdict on the text of an .ext file. Returns {ok figure}.
proc ::ixthal::dc::judge {text} {
    variable rails
    variable kinds
    set problems {}
    set nets {}
    set ports {}
    set devices {}
    set uses {}
    # union-find over net names, joined by equiv lines
    set parent [dict create]
    set equivs {}
    set n 0
    foreach l [split $text \n] {
        incr n
        if {[string trim $l] eq ""} continue
        if {[catch {lindex $l 0} kind] || [catch {llength $l}]} {
            lappend problems "line $n cannot be read: '$l'"; continue
        }
        if {$kind ni $kinds} { lappend problems "line $n is of no known kind: '$l'"; continue }
        switch -- $kind {
            node - substrate {
                if {[llength $l] < 2} { lappend problems "line $n: $kind without a name"; continue }
                lappend nets [lindex $l 1]
                dict set parent [lindex $l 1] [lindex $l 1]
            }
            port {
                if {[llength $l] < 2} { lappend problems "line $n: port without a name"; continue }
                lappend ports [lindex $l 1]
            }
            equiv {
                if {[llength $l] != 3} { lappend problems "line $n: equiv is not two names: '$l'"; continue }
                lappend equivs [lrange $l 1 2]
            }
            device - fet { lappend devices [lrange $l 1 2] }
            use { lappend uses [lindex $l 1] }
        }
    }
    if {[string trim $text] eq ""} { lappend problems "the .ext file is empty" }
    # join equiv names: a name seen only in an equiv line is a label on the net of the other name
    foreach e $equivs {
        foreach x $e { if {![dict exists $parent $x]} { dict set parent $x $x } }
        set a [find $parent [lindex $e 0]]
        set b [find $parent [lindex $e 1]]
        if {$a ne $b} { dict set parent $b $a }
    }
    set groups [dict create]
    dict for {x -} $parent { dict lappend groups [find $parent $x] $x }
    set netlist {}
    dict for {r names} $groups { lappend netlist [lsort $names] }
    if {[llength $devices]} {
        lappend problems "[llength $devices] devices ([join [lmap d $devices {join $d { }}] {, }])"
    }
    if {[llength $uses]} { lappend problems "subcells [join $uses {, }] (a flat layout is read)" }
    foreach net $netlist {
        set r [lmap x $net {expr {$x in $rails ? $x : [continue]}}]
        if {[llength $r] > 1} { lappend problems "[join $r { and }] shorted (one net: [join $net { }])" }
    }
    foreach rail $rails {
        if {[lsearch -exact [concat {*}$netlist] $rail] < 0} { lappend problems "no net $rail" }
    }
    set other [lmap net $netlist {
        expr {[llength [lmap x $net {expr {$x in $rails ? $x : [continue]}}]] ? [continue] : [join $net =]}
    }]
    if {[llength $other]} { lappend problems "[llength $other] other nets ([join $other {, }])" }
    if {[lsort $ports] ne [lsort $rails]} { lappend problems "ports {[join $ports { }]}, not {[join $rails { }]}" }
    if {[llength $problems]} { return [list 0 [join $problems "; "]] }
    return [list 1 "no devices; 2 nets, VDD and VSS, not shorted; ports VDD VSS"]
}

proc ::ixthal::dc::run {cell mag dir} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file readable $rc]} { error "kit magicrc $rc is missing" }
    if {![file readable $mag]} { error "layout $mag is missing" }
    set dir [file normalize $dir]
    file mkdir $dir
    foreach f [glob -nocomplain -directory $dir *.ext magic.log] { file delete $f }
    ::ixthal::mx::extract $cell $mag $dir $rc {}
    set ext [file join $dir $cell.ext]
    lassign [judge [readfile $ext "extracted netlist"]] ok fig
    return [list $ok "$fig (Magic extraction of [file tail $mag])"]
}

proc ::ixthal::dc::main {argv} {
    if {[llength $argv] != 5 || [string index [lindex $argv 0] 0] eq "-"} {
        puts stderr "usage: dc.tcl CELL -mag FILE -out DIR"
        return 2
    }
    set cell [lindex $argv 0]
    set o [dict create]
    foreach {k v} [lrange $argv 1 end] {
        if {$k ni {-mag -out}} { puts stderr "dc.tcl: unknown option $k"; return 2 }
        dict set o $k $v
    }
    if {![dict exists $o -mag] || ![dict exists $o -out]} { puts stderr "usage: dc.tcl CELL -mag FILE -out DIR"; return 2 }
    if {[catch {run $cell [dict get $o -mag] [dict get $o -out]} r]} {
        set r [list 0 [string map {\n " "} $r]]
    }
    lassign $r ok fig
    puts "GATE dc $cell [expr {$ok ? "PASS" : "FAIL"}] $fig"
    return [expr {$ok ? 0 : 1}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::ixthal::dc::main $::argv]
}
