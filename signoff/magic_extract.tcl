# magic_extract.tcl - Magic's extraction of one cell's layout, shared by the extraction stage
# (signoff/pex.tcl) and the DC test of cells without logic (signoff/dc.tcl).
#
#   ::ixthal::mx::extract cell mag dir rc extra
#       writes the Magic batch script dir/magic_extract.tcl, which holds the cell, the layout and the
#       folder as literal values (no environment variable carries them), loads mag, checks that the
#       loaded cell is cell, extracts it (style ngspice()) into dir and then runs the Tcl commands
#       extra (they may use $cell and $dir); runs Magic with the kit's rc file on it in dir; returns
#       the log text. An error when magic is not on PATH, when Magic stops before the script's status
#       line, or when the script reports an error.
namespace eval ::ixthal::mx {}

proc ::ixthal::mx::extract {cell mag dir rc extra} {
    set magic [auto_execok magic]
    if {$magic eq {}} { error "magic not found on PATH" }
    set mag [file normalize $mag]
    set dir [file normalize $dir]
    set script [string map [list @CELL@ [list $cell] @MAG@ [list $mag] @DIR@ [list $dir] @EXTRA@ $extra] {
set cell @CELL@
set mag @MAG@
set dir @DIR@
set status ok
if {[catch {
    addpath [file dirname $mag]
    load [file rootname $mag] -silent
    if {[cellname list self] ne $cell} { error "loaded cell is '[cellname list self]', not $cell" }
    select top cell
    extract path $dir
    extract style ngspice()
    extract all
@EXTRA@
} err]} {
    set status "error: $err"
}
puts "IXTHAL_MAGIC_STATUS $status"
quit -noprompt
}]
    set f [open [file join $dir magic_extract.tcl] w]; puts $f $script; close $f
    set ::env(PDK) ihp-sg13g2
    set cwd [pwd]
    cd $dir
    set st [catch {exec {*}$magic -dnull -noconsole -rcfile $rc [file join $dir magic_extract.tcl] </dev/null >& magic.log} msg]
    cd $cwd
    set log [file join $dir magic.log]
    if {![file exists $log]} { error "Magic wrote no log [file join $dir magic.log][expr {$st ? ": $msg" : ""}]" }
    set h [open $log]; set text [read $h]; close $h
    if {![regexp {IXTHAL_MAGIC_STATUS ([^\n]*)} $text -> status]} {
        error "Magic stopped before the extraction finished (see $log)[expr {$st ? ": $msg" : ""}]"
    }
    if {$status ne "ok"} { error "Magic: $status" }
    return $text
}
