# Ixthal sign-off, LEF check (issue item 6d).
#
# Reads a cell's LEF with a small strict parser (tcllib has none): every line must be one statement this
# parser knows, or the check FAILs naming the line. Then:
#   - the MACRO named after the cell is the only macro; its SITE is the template's SITE name; its SIZE is a
#     whole number of site widths by the template's cell height; its CLASS is CORE (or CORE <sub-class>);
#   - VDD (USE POWER) and VSS (USE GROUND) are rails: Metal1 PORT shapes spanning the cell's width;
#   - every other PIN has PORT shape(s) of its own on Metal1 or Metal2 (no overlap with another pin's shape
#     on that layer), and at least one of them holds an on-track access point: x on xoff + k*xpitch (the
#     site-grid centre lines), y on yoff + j*ypitch (the Metal1 tracks), edges included;
#   - against the cell's GDS (lefgds.py, KLayout): each pin shape lies on the cell's own metal of that net
#     (metal that carries the pin's label and no other pin's label), each GDS pin label has its LEF pin,
#     each GDS pin shape (pin purpose) carrying a pin's label is covered by that LEF pin's shapes, metal not
#     covered by a PIN shape is covered by OBS, and prBoundary (where drawn) agrees with SIZE/ORIGIN;
#   - the committed LEF equals the regenerated one, line for line; the only line that may differ is the
#     first line, and only when it is a comment (starts with '#') in both files.
# The template values come from the template file (-template, read with synth/template.tcl): SITE name
# (site_name), site width (site), cell height (height), x pitch (site), y pitch (track), and the track
# offsets track_x0 and track_y0; each can be given or overridden by its own option. This script holds no
# dimension of its own; a value that neither gives is a FAIL.
#
#   tclsh lefcheck.tcl -cell CELL -lef committed.lef -regen regenerated.lef -gds CELL.gds \
#       ?-template FILE? ?-site NAME -site_width W -height H -xpitch P -xoff O -ypitch P -yoff O? ?-rundir DIR?
#
# Prints `GATE lef <cell> PASS|FAIL <figure>` and exits 0 only on PASS.
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::ixthal::lef {
    # Layers on which a signal pin may have its access shape, and metal layers whose GDS shapes must be
    # covered by PIN or OBS geometry (kit layer names).
    variable pin_layers {Metal1 Metal2}
    variable metal_layers {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}
    variable rail_pins {VDD POWER VSS GROUND}
    # Fixed-point scale for exact comparisons of LEF coordinates (1e-4 um steps).
    variable scale 10000
}

# ---- strict LEF parser ---------------------------------------------------------------------------
proc ::ixthal::lef::num {tok where} {
    if {![string is double -strict $tok]} { error "$where: '$tok' is not a number" }
    return $tok
}

# Parse LEF text. Returns a dict: macros -> {name -> macro dict}. Raises "line N: ..." on anything unknown.
proc ::ixthal::lef::parse {text} {
    set macros [dict create]
    set stack {}
    set n 0
    set macro {}
    set pin {}
    set port {}
    set layer {}
    foreach raw [split $text "\n"] {
        incr n
        set line [string trim [string trimright $raw "\r"]]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {set t [regexp -all -inline {\S+} $line]}] || ![llength $t]} {
            error "line $n: unparsable '$line'"
        }
        set kw [lindex $t 0]
        set ctx [lindex $stack end]
        set semi [expr {[lindex $t end] eq ";"}]
        set body [expr {$semi ? [lrange $t 1 end-1] : [lrange $t 1 end]}]
        set where "line $n"
        switch -- $ctx {
            "" {
                switch -- $kw {
                    VERSION - NAMESCASESENSITIVE - NOWIREEXTENSIONATPIN - DIVIDERCHAR - BUSBITCHARS {
                        if {!$semi || [llength $body] != 1} { error "$where: unparsable '$line'" }
                    }
                    UNITS {
                        if {[llength $t] != 1} { error "$where: unparsable '$line'" }
                        lappend stack UNITS
                    }
                    MACRO {
                        if {[llength $t] != 2} { error "$where: unparsable '$line'" }
                        set macro [lindex $t 1]
                        if {[dict exists $macros $macro]} { error "$where: MACRO $macro twice" }
                        dict set macros $macro [dict create pins {} obs {} pinorder {}]
                        lappend stack MACRO
                    }
                    END {
                        if {$t ne {END LIBRARY}} { error "$where: unparsable '$line'" }
                        lappend stack DONE
                    }
                    default { error "$where: unknown statement '$line'" }
                }
            }
            DONE { error "$where: text after END LIBRARY '$line'" }
            UNITS {
                if {$kw eq "END"} {
                    if {$t ne {END UNITS}} { error "$where: unparsable '$line'" }
                    set stack [lrange $stack 0 end-1]
                } elseif {$kw eq "DATABASE" && $semi && [llength $body] == 2 && [lindex $body 0] eq "MICRONS"} {
                    num [lindex $body 1] $where
                } else {
                    error "$where: unknown statement in UNITS '$line'"
                }
            }
            MACRO {
                switch -- $kw {
                    CLASS - SYMMETRY {
                        if {!$semi || ![llength $body]} { error "$where: unparsable '$line'" }
                        dict set macros $macro [string tolower $kw] $body
                    }
                    FOREIGN {
                        if {!$semi || [llength $body] ni {1 3}} { error "$where: unparsable '$line'" }
                        dict set macros $macro foreign [lindex $body 0]
                    }
                    ORIGIN {
                        if {!$semi || [llength $body] != 2} { error "$where: unparsable '$line'" }
                        dict set macros $macro origin [list [num [lindex $body 0] $where] [num [lindex $body 1] $where]]
                    }
                    SIZE {
                        if {!$semi || [llength $body] != 3 || [lindex $body 1] ne "BY"} { error "$where: unparsable '$line'" }
                        dict set macros $macro size [list [num [lindex $body 0] $where] [num [lindex $body 2] $where]]
                    }
                    SITE {
                        if {!$semi || [llength $body] != 1} { error "$where: unparsable '$line'" }
                        dict set macros $macro site [lindex $body 0]
                    }
                    PIN {
                        if {[llength $t] != 2} { error "$where: unparsable '$line'" }
                        set pin [lindex $t 1]
                        if {[dict exists $macros $macro pins $pin]} { error "$where: PIN $pin twice" }
                        dict set macros $macro pins $pin [dict create use {} direction {} ports {}]
                        dict with macros $macro { lappend pinorder $pin }
                        lappend stack PIN
                    }
                    OBS {
                        if {[llength $t] != 1} { error "$where: unparsable '$line'" }
                        set layer {}
                        lappend stack OBS
                    }
                    END {
                        if {[llength $t] != 2 || [lindex $t 1] ne $macro} { error "$where: unparsable '$line' (in MACRO $macro)" }
                        set stack [lrange $stack 0 end-1]
                    }
                    default { error "$where: unknown statement in MACRO '$line'" }
                }
            }
            PIN {
                switch -glob -- $kw {
                    DIRECTION - USE - SHAPE {
                        if {!$semi || [llength $body] != 1} { error "$where: unparsable '$line'" }
                        dict set macros $macro pins $pin [string tolower $kw] [lindex $body 0]
                    }
                    NETEXPR {
                        if {!$semi || [llength $body] < 1} { error "$where: unparsable '$line'" }
                    }
                    ANTENNA* {
                        if {!$semi || [llength $body] < 1} { error "$where: unparsable '$line'" }
                        foreach tok $body {
                            if {$tok ni {LAYER} && ![string is double -strict $tok] &&
                                ![regexp {^[A-Za-z][A-Za-z0-9_]*$} $tok]} {
                                error "$where: unparsable '$line'"
                            }
                        }
                    }
                    PORT {
                        if {[llength $t] != 1} { error "$where: unparsable '$line'" }
                        set port {}
                        set layer {}
                        lappend stack PORT
                    }
                    END {
                        if {[llength $t] != 2 || [lindex $t 1] ne $pin} { error "$where: unparsable '$line' (in PIN $pin)" }
                        set stack [lrange $stack 0 end-1]
                    }
                    default { error "$where: unknown statement in PIN '$line'" }
                }
            }
            PORT - OBS {
                switch -- $kw {
                    LAYER {
                        if {!$semi || [llength $body] != 1} { error "$where: unparsable '$line'" }
                        set layer [lindex $body 0]
                    }
                    CLASS {
                        if {$ctx ne "PORT" || !$semi || [llength $body] != 1} { error "$where: unparsable '$line'" }
                    }
                    RECT {
                        if {$layer eq {}} { error "$where: RECT before LAYER" }
                        if {!$semi || [llength $body] != 4} { error "$where: unparsable '$line'" }
                        lassign [lmap v $body {num $v $where}] x1 y1 x2 y2
                        if {$x1 >= $x2 || $y1 >= $y2} { error "$where: RECT with no area '$line'" }
                        set r [list $layer $x1 $y1 $x2 $y2]
                        if {$ctx eq "PORT"} {
                            dict with macros $macro pins $pin { lappend ports $r }
                        } else {
                            dict with macros $macro { lappend obs $r }
                        }
                    }
                    END {
                        if {[llength $t] != 1} { error "$where: unparsable '$line'" }
                        set stack [lrange $stack 0 end-1]
                    }
                    default { error "$where: unknown statement in $ctx '$line'" }
                }
            }
            default { error "$where: parser state '$ctx'" }
        }
    }
    if {[llength $stack] && $stack ne "DONE"} {
        error "LEF ends inside [lindex $stack end] (truncated?)"
    }
    if {$stack ne "DONE"} { error "LEF has no END LIBRARY (truncated?)" }
    return $macros
}

# ---- checks on the parsed macro --------------------------------------------------------------------
proc ::ixthal::lef::fx {v} {
    variable scale
    set s [expr {double($v) * $scale}]
    set r [expr {round($s)}]
    if {abs($s - $r) > 1e-6} { error "value $v is off the [expr {1.0 / $scale}] um grid" }
    return $r
}

# Is there a track point (xoff + k*xpitch, yoff + j*ypitch) inside the rectangle (edges included)?
proc ::ixthal::lef::has_access {rect p} {
    lassign $rect x1 y1 x2 y2
    foreach {lo hi step off} [list [fx $x1] [fx $x2] [fx [dict get $p xpitch]] [fx [dict get $p xoff]] \
                                   [fx $y1] [fx $y2] [fx [dict get $p ypitch]] [fx [dict get $p yoff]]] {
        if {$step <= 0} { error "track pitch must be positive" }
        # smallest track >= lo
        set k [expr {int(ceil(double($lo - $off) / $step))}]
        if {$off + $k * $step > $hi} { return 0 }
    }
    return 1
}

proc ::ixthal::lef::overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {[fx $ax1] < [fx $bx2] && [fx $bx1] < [fx $ax2] && [fx $ay1] < [fx $by2] && [fx $by1] < [fx $ay2]}]
}

# Checks that need only the LEF. Returns a list of problems (empty when all hold).
proc ::ixthal::lef::check_macro {macros cell p} {
    variable pin_layers
    variable rail_pins
    set probs {}
    if {![dict exists $macros $cell]} { return [list "no MACRO $cell"] }
    if {[dict size $macros] != 1} { lappend probs "LEF holds [dict size $macros] macros: [dict keys $macros]" }
    set m [dict get $macros $cell]
    if {![dict exists $m site]} {
        lappend probs "no SITE"
    } elseif {[dict get $m site] ne [dict get $p site]} {
        lappend probs "SITE [dict get $m site] is not the template's [dict get $p site]"
    }
    if {![dict exists $m class] || [lindex [dict get $m class] 0] ne "CORE"} {
        lappend probs "CLASS [expr {[dict exists $m class] ? [dict get $m class] : {missing}}] is not CORE"
    }
    if {![dict exists $m size]} {
        lappend probs "no SIZE"
        return $probs
    }
    lassign [dict get $m size] w h
    set sw [fx [dict get $p site_width]]
    if {$sw <= 0} { error "site width must be positive" }
    if {[fx $w] <= 0 || [fx $w] % $sw != 0} {
        lappend probs "SIZE width $w is not a whole number of [dict get $p site_width] um sites"
    }
    if {[fx $h] != [fx [dict get $p height]]} {
        lappend probs "SIZE height $h is not the template height [dict get $p height]"
    }
    set pins [dict get $m pins]
    # Rails.
    foreach {rail use} $rail_pins {
        if {![dict exists $pins $rail]} { lappend probs "no PIN $rail"; continue }
        set pu [dict get $pins $rail use]
        if {$pu ne $use} { lappend probs "PIN $rail USE '$pu' is not $use" }
        set spans 0
        foreach r [dict get $pins $rail ports] {
            lassign $r layer x1 y1 x2 y2
            if {$layer eq "Metal1" && [fx $x1] <= 0 && [fx $x2] >= [fx $w]} { set spans 1 }
        }
        if {!$spans} { lappend probs "PIN $rail has no Metal1 rail across the cell width" }
    }
    # Signal pins.
    set nsig 0
    dict for {name pd} $pins {
        if {[dict exists $rail_pins $name]} continue
        incr nsig
        if {[dict get $pd use] in {POWER GROUND}} {
            lappend probs "PIN $name USE [dict get $pd use] is not a rail of this template"
        }
        set metal [lsearch -all -inline -index 0 -regexp [dict get $pd ports] "^([join $pin_layers |])\$"]
        if {![llength $metal]} { lappend probs "PIN $name has no PORT shape on [join $pin_layers { or }]"; continue }
        set access 0
        foreach r $metal {
            if {[has_access [lrange $r 1 4] $p]} { set access 1 }
        }
        if {!$access} { lappend probs "PIN $name has no on-track access point" }
        dict for {other od} $pins {
            if {$other eq $name} continue
            foreach r $metal {
                foreach o [dict get $od ports] {
                    if {[lindex $o 0] eq [lindex $r 0] && [overlap [lrange $r 1 4] [lrange $o 1 4]]} {
                        lappend probs "PIN $name shape overlaps PIN $other on [lindex $r 0]"
                    }
                }
            }
        }
    }
    return [lsort -unique $probs]
}

# ---- LEF against the cell's GDS (lefgds.py) ----------------------------------------------------
proc ::ixthal::lef::geometry_text {macros cell} {
    set m [dict get $macros $cell]
    set o [expr {[dict exists $m origin] ? [dict get $m origin] : {0 0}}]
    set t "cell $cell\nsize [dict get $m size]\norigin $o\n"
    dict for {name pd} [dict get $m pins] {
        append t "pin $name\n"
        foreach r [dict get $pd ports] { append t "rect $name $r\n" }
    }
    foreach r [dict get $m obs] { append t "obs $r\n" }
    return $t
}

proc ::ixthal::lef::check_gds {macros cell gds dir} {
    set py [::ixthal::signoff::python_exe]
    set geo [file join $dir $cell.lefgeo.txt]
    ::ixthal::signoff::write_file $geo [geometry_text $macros $cell]
    if {[catch {exec -ignorestderr $py [file join $::ixthal::signoff::here lefgds.py] $gds $geo 2>@1} out]} {
        set first [lindex [split $out "\n"] 0]
        if {[string match "error *" $first]} { error [string range $first 6 end] }
        error "GDS comparison failed: [string range $out 0 300]"
    }
    set probs {}
    set done 0
    set notes {}
    foreach line [split $out "\n"] {
        if {$line eq ""} continue
        switch -- [lindex [split $line " "] 0] {
            ok { }
            note { lappend notes [string range $line 5 end] }
            bad { lappend probs [string range $line 4 end] }
            done { set done 1 }
            default { error "GDS comparison: unparsed line '$line'" }
        }
    }
    if {!$done} { error "GDS comparison output incomplete" }
    return [list $probs $notes]
}

# ---- committed LEF against the regenerated one ---------------------------------------------------
proc ::ixthal::lef::compare_regen {committed regen} {
    if {![file readable $regen]} { return [list "regenerated LEF $regen missing[::ixthal::stage::note $regen]"] }
    set a [split [::ixthal::signoff::read_file $committed] "\n"]
    set b [split [::ixthal::signoff::read_file $regen] "\n"]
    # The one stated header line: the first line, when it is a comment in both files.
    set hdr 0
    if {[string index [lindex $a 0] 0] eq "#" && [string index [lindex $b 0] 0] eq "#"} {
        set a [lrange $a 1 end]
        set b [lrange $b 1 end]
        set hdr 1
    }
    if {$a eq $b} { return {} }
    set n [expr {max([llength $a], [llength $b])}]
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $a $i] ne [lindex $b $i]} {
            return [list "committed LEF differs from the regenerated one at line [expr {$i + 1 + $hdr}] ('[string trim [lindex $a $i]]' vs '[string trim [lindex $b $i]]')"]
        }
    }
    return [list "committed LEF differs from the regenerated one"]
}

# ---- the gate ----------------------------------------------------------------------------------
proc ::ixthal::lef::check {o} {
    set cell [::ixthal::signoff::opt $o cell]
    set lef [::ixthal::signoff::opt $o lef]
    set regen [::ixthal::signoff::opt $o regen]
    set gds [::ixthal::signoff::opt $o gds]
    # Template values: from the template file (-template), each one overridable by its own option.
    set p [dict create]
    if {[dict exists $o template]} {
        set t [::ixthal::signoff::template_values [dict get $o template]]
        foreach {k tk} {site site_name site_width site height height xpitch site ypitch track
                        xoff track_x0 yoff track_y0} {
            if {[dict exists $t $tk]} { dict set p $k [dict get $t $tk] }
        }
    }
    foreach k {site site_width height xpitch xoff ypitch yoff} {
        if {[dict exists $o $k]} { dict set p $k [dict get $o $k] }
        if {![dict exists $p $k]} {
            error "template value $k unknown: give -$k, or -template with a template that sets it"
        }
        if {$k ne "site"} { num [dict get $p $k] "-$k" }
    }
    set dir [expr {[dict exists $o rundir] ? [dict get $o rundir] : [file join [file dirname $gds] lefcheck]}]
    ::ixthal::signoff::setup_env
    if {![file readable $lef]} { return [list FAIL "LEF $lef missing"] }
    if {![file exists $gds] || [file size $gds] == 0} { return [list FAIL "GDS $gds missing or empty[::ixthal::stage::note $gds]"] }
    if {[catch {parse [::ixthal::signoff::read_file $lef]} macros]} {
        return [list FAIL "LEF $lef: $macros"]
    }
    set probs [check_macro $macros $cell $p]
    if {[dict exists $macros $cell] && [dict exists $macros $cell size]} {
        ::ixthal::signoff::safe_dir $dir
        file mkdir $dir
        lassign [check_gds $macros $cell $gds $dir] gprobs notes
        set probs [concat $probs $gprobs]
    }
    set probs [concat $probs [compare_regen $lef $regen]]
    if {[llength $probs]} {
        set shown [lrange $probs 0 3]
        set fig "[llength $probs] problem(s): [join $shown {; }]"
        if {[llength $probs] > 4} { append fig "; ..." }
        return [list FAIL $fig]
    }
    set npins [dict size [dict get $macros $cell pins]]
    return [list PASS "$npins pins on their own metal, signal pins on track, OBS covers other metal, LEF equals regenerated"]
}

proc ::ixthal::lef::main {argv} {
    set subject ?
    set i [lsearch -exact $argv -cell]
    if {$i >= 0 && $i % 2 == 0} { set subject [lindex $argv $i+1] }
    if {[catch {
        set o [::ixthal::signoff::parse_opts $argv {cell lef regen gds template site site_width height xpitch xoff ypitch yoff rundir}]
        check $o
    } r]} {
        set r [list FAIL $r]
    }
    ::ixthal::signoff::gate lef $subject {*}$r
    return [::ixthal::signoff::exit_code]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::ixthal::lef::main $::argv]
}
