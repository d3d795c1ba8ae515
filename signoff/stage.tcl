# stage.tcl - a build stage's failure, recorded beside what it would have written, so that every gate that reads
# the missing output names the stage's error (issue item 4: a failing build is a FAIL with the stage's error).
#   signoff/pex.tcl writes <cell>/ext/pex.failed; synth/synth.mk writes <cell>/synth.failed (both delete it, and
#   the stage's old outputs, before they run).
#
#   ::ixthal::stage::failed dir stage err   writes dir/<stage>.failed holding err (one line)
#   ::ixthal::stage::note path              "" or "; <stage words> failed: <error>" for a file that is missing:
#                                           the record in the file's folder or the folder above it
namespace eval ::ixthal::stage {
    variable words {pex extraction synth synthesis}
}

proc ::ixthal::stage::failed {dir stage err} {
    file mkdir $dir
    set f [open [file join $dir $stage.failed] w]; puts $f [string map {"\n" " | "} $err]; close $f
}

# Every stage failure recorded under a build folder (each cell's synthesis and extraction), as
# "; <cell> <stage words> failed: <error>" parts in cell order, or "" when none is recorded.
proc ::ixthal::stage::failures {build} {
    variable words
    set out ""
    foreach f [lsort [concat [glob -nocomplain -directory $build */synth.failed] [glob -nocomplain -directory $build */ext/pex.failed]]] {
        set st [file rootname [file tail $f]]
        set cell [file tail [file dirname [expr {$st eq "pex" ? [file dirname $f] : $f}]]]
        set h [open $f]; set e [string trim [read $h]]; close $h
        append out "; $cell [dict get $words $st] failed: [expr {$e eq {} ? {no error recorded} : $e}]"
    }
    return $out
}

proc ::ixthal::stage::note {path} {
    variable words
    set d [file dirname [file normalize $path]]
    foreach dir [list $d [file dirname $d]] {
        foreach {st w} $words {
            set f [file join $dir $st.failed]
            if {[file readable $f]} {
                set h [open $f]; set e [string trim [read $h]]; close $h
                return "; $w failed: [expr {$e eq {} ? {no error recorded} : $e}]"
            }
        }
    }
    return ""
}
