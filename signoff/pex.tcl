#!/usr/bin/env tclsh
# Ixthal extraction with parasitic capacitance (issue item 6c): Magic's extractor and ext2spice.
#
#   tclsh signoff/pex.tcl CELL ?-mag FILE? ?-cdl FILE? ?-out DIR?
#
# Defaults: -mag cells/CELL/CELL.mag, -cdl cells/CELL/CELL.cdl, -out build/CELL/ext.
# Writes DIR/CELL.pex.spice: the subcircuit CELL with its ports in the order of the CDL's .SUBCKT line
# (inputs, output, VDD, VSS), X-lines calling the kit's sg13_lv_nmos / sg13_lv_pmos subcircuits (the
# form the kit's ngspice model library takes: cornerMOSlv.lib defines them as subcircuits) and every
# extracted capacitance (cthresh 0).
#
# The driver checks its inputs, runs Magic with the kit's rc file on the batch script that
# signoff/magic_extract.tcl writes into the run folder (the cell, layout and folder written into it
# as values; extract style ngspice(), extract all, then ext2spice cthresh 0, hierarchy off,
# subcircuit top on),
# and then checks and rewrites Magic's netlist:
#   - it parses (signoff/behav_lib.tcl spice_parse: any line it cannot read fails the step);
#   - its ports are exactly the CDL's ports (a floating substrate or well shows up as an extra port);
#   - every NMOS bulk is on VSS and every PMOS bulk on VDD: the substrate and well are tied through the
#     cell's rings (ptap1 drawn as psd+psc on VSS, ntap1 as nsd+nsc on VDD), which the extraction style
#     connects to the substrate (its substrate rule includes *psd) and to the NWell;
#   - the .subckt line is rewritten in the CDL's port order.
# Prints GATE pex CELL PASS|FAIL <figure> and exits 0 only on PASS.

# ---------------------------------------------------------------- driver (tclsh)
source [file join [file dirname [file normalize [info script]]] behav_lib.tcl]
source [file join [file dirname [file normalize [info script]]] magic_extract.tcl]

namespace eval ::ixthal::pex {
}

# Ports of the CDL's .SUBCKT CELL line (continuation lines joined).
proc ::ixthal::pex::cdl_ports {path cell} {
    set text [::ixthal::bv::readfile $path "CDL"]
    set lines {}
    foreach l [split $text \n] {
        set t [string trim $l]
        if {[string index $t 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $t 1 end]"
        } else {
            lappend lines $t
        }
    }
    set found {}
    foreach t $lines {
        set tok [regexp -all -inline {\S+} $t]
        if {[string tolower [lindex $tok 0]] eq ".subckt" && [lindex $tok 1] eq $cell} {
            if {$found ne {}} { error "CDL $path defines $cell twice" }
            set found [lrange $tok 2 end]
            if {[llength $found] == 0} { error "CDL $path: .SUBCKT $cell has no ports" }
        }
    }
    if {$found eq {}} { error "CDL $path has no .SUBCKT $cell" }
    foreach p $found {
        if {[string first = $p] >= 0} { error "CDL $path: .SUBCKT $cell has a parameter ($p)" }
    }
    return $found
}

# Check Magic's netlist text against the CDL ports; returns {text figure} of the rewritten netlist.
proc ::ixthal::pex::finish {text cell cdlports source {vdd VDD} {vss VSS}} {
    set net [::ixthal::bv::spice_parse $text $cell $source]
    set ports [dict get $net ports]
    if {[lsort $ports] ne [lsort $cdlports] || [llength [lsort -unique $ports]] != [llength $ports]} {
        error "extracted ports {$ports} are not the CDL ports {$cdlports}"
    }
    foreach rail [list $vdd $vss] {
        if {$rail ni $ports} { error "no port $rail" }
    }
    foreach d [dict get $net devices] {
        set want [expr {[dict get $d type] eq "pmos" ? $vdd : $vss}]
        if {[dict get $d b] ne $want} {
            error "device [dict get $d name] ([dict get $d model]) has its bulk on '[dict get $d b]', not $want: substrate or well not tied"
        }
    }
    # rewrite the .subckt line of CELL in the CDL order
    set out {}
    set done 0
    foreach line [split $text \n] {
        set tok [regexp -all -inline {\S+} $line]
        if {!$done && [string tolower [lindex $tok 0]] eq ".subckt" && [lindex $tok 1] eq $cell} {
            set line ".subckt $cell [join $cdlports { }]"
            set done 1
        }
        lappend out $line
    }
    set fig "[llength [dict get $net devices]] devices, [dict get $net caps] capacitors, ports [join $cdlports { }], bulks on $vdd/$vss"
    return [list [join $out \n] $fig]
}

proc ::ixthal::pex::run {cell mag cdl dir} {
    set ::env(PDK) ihp-sg13g2
    # the old outputs go first, before any check can stop the run: no earlier extraction is read after a failure
    set dir [file normalize $dir]
    file mkdir $dir
    foreach f [glob -nocomplain -directory $dir *.ext $cell.magic.spice $cell.pex.spice pex.failed] { file delete $f }
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file readable $rc]} { error "kit magicrc $rc is missing" }
    if {![file readable $mag]} { error "layout $mag is missing" }
    set cdlports [cdl_ports $cdl $cell]
    ::ixthal::mx::extract $cell $mag $dir $rc {
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice -p $dir -o [file join $dir $cell.magic.spice]
}
    set raw [file join $dir $cell.magic.spice]
    set text [::ixthal::bv::readfile $raw "Magic netlist"]
    lassign [finish $text $cell $cdlports $raw] out fig
    set f [open [file join $dir $cell.pex.spice] w]
    puts $f "* $cell with parasitic capacitance: Magic extract (style ngspice()) + ext2spice cthresh 0,"
    puts $f "* from [file tail $mag] by signoff/pex.tcl; ports in the order of [file tail $cdl]."
    puts -nonewline $f $out
    close $f
    return $fig
}

proc ::ixthal::pex::main {argv} {
    if {[llength $argv] < 1 || [string index [lindex $argv 0] 0] eq "-"} {
        puts stderr "usage: pex.tcl CELL ?-mag FILE? ?-cdl FILE? ?-out DIR?"
        return 2
    }
    set cell [lindex $argv 0]
    set root [::ixthal::bv::root]
    set o [dict create -mag [file join $root cells $cell $cell.mag] -cdl [file join $root cells $cell $cell.cdl] \
        -out [file join $root build $cell ext]]
    foreach {k v} [lrange $argv 1 end] {
        if {![dict exists $o $k]} { puts stderr "pex.tcl: unknown option $k"; return 2 }
        dict set o $k $v
    }
    if {[catch {run $cell [dict get $o -mag] [dict get $o -cdl] [dict get $o -out]} r]} {
        # recorded beside the missing netlist: the gates that read it name this error (signoff/stage.tcl)
        catch {
            file delete -force [file join [dict get $o -out] $cell.pex.spice]
            ::ixthal::stage::failed [dict get $o -out] pex $r
        }
        puts [::ixthal::bv::gate_line pex $cell 0 $r]
        return 1
    }
    puts [::ixthal::bv::gate_line pex $cell 1 $r]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::ixthal::pex::main $::argv]
}
