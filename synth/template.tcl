# Loads the template file into a dict. The template runs in a child interpreter whose only
# extra command is `rule NAME` (the kit's rule table); every variable it sets becomes a key.
namespace eval ::ixthal::template {}

proc ::ixthal::template::load {path} {
    if {![file readable $path]} {
        error "template: cannot read $path"
    }
    set child [interp create -safe]
    interp alias $child rule {} ::ixthal::rules::get
    set f [open $path r]
    set text [read $f]
    close $f
    if {[catch {$child eval $text} err]} {
        interp delete $child
        error "template: $path: $err"
    }
    set d [dict create]
    foreach v [$child eval {info vars}] {
        if {[$child eval [list array exists $v]]} continue
        if {$v in {tcl_version tcl_patchLevel tcl_platform tcl_interactive env argv argv0 argc}} continue
        dict set d $v [$child eval [list set $v]]
    }
    interp delete $child
    foreach k {name site_name tracks track site height tie_w rail_w ring_m1_w} {
        if {![dict exists $d $k]} { error "template: $path does not set $k" }
    }
    return $d
}
