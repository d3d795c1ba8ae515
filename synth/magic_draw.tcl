# The Magic side of the synthesiser: generates each device variant with the kit's sg13g2 device
# generator and measures it, places one generated cell per run of fingers, paints the planned
# shapes, labels the ports, flattens, and writes the .mag, GDS and LEF.
namespace eval ::ixthal::draw {
    variable cells [dict create]
}

# Generator parameters for a variant {type w l nf}: the gate contacts towards the middle of the
# cell (top for NMOS, bottom for PMOS), no generator vias (the synthesiser routes), no guard ring.
proc ::ixthal::draw::params {variant} {
    lassign $variant type w l nf
    set top [expr {$type eq "nmos"}]
    return [dict create w $w l $l m 1 nf $nf topc $top botc [expr {!$top}] \
                viasrc 0 viadrn 0 viagate 0 guard 0 doports 0]
}

proc ::ixthal::draw::gen {variant} {
    set lib [expr {[lindex $variant 0] eq "nmos" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
    set p [params $variant]
    # the generator's own parameter check (gencell_makecell skips it); a changed value is refused
    set checked [${lib}_check [dict merge [${lib}_defaults] $p]]
    dict for {k v} $p {
        if {[dict exists $checked $k] && [dict get $checked $k] != $v} {
            error "draw: the device generator changed $k from $v to [dict get $checked $k] for $variant"
        }
    }
    return [magic::gencell_makecell $lib {*}$p]
}

# Generate every variant once, save it as <builddir>/devices/dev<i>.mag, and measure it from that
# text (synth/devgeom.tcl). Returns dict variant -> geometry; the cells stay loaded for drawing.
proc ::ixthal::draw::measure {variants builddir} {
    variable cells
    set out [dict create]
    set dir [file join $builddir devices]
    file mkdir $dir
    # Magic's internal unit in um
    units microns
    box values 0 0 1 1
    units internal
    set unit [expr {1.0 / [lindex [box values] 2]}]
    units microns
    set here [pwd]
    set i 0
    foreach v $variants {
        set name [gen $v]
        load $name
        set dev "dev[incr i]"
        cd $dir
        save $dev
        cd $here
        set f [open [file join $dir $dev.mag]]; set text [read $f]; close $f
        lassign $v type w l nf
        dict set out $v [::ixthal::devgeom::parse $text $unit $nf]
        dict set cells $v $dev
    }
    return $out
}

proc ::ixthal::draw::paint_shapes {shapes} {
    # paint diffusion and metal first, contacts and vias last so they are not painted over
    foreach pass {0 1} {
        foreach s $shapes {
            lassign $s type x0 y0 x1 y1
            set isc [expr {$type in {psc nsc via1}}]
            if {$isc != $pass} continue
            box values $x0 $y0 $x1 $y1
            paint $type
        }
    }
}

# Draw a plan into a scratch cell and run Magic's own DRC on it (the kit's Magic rule deck: metal
# and via widths, spacings, areas, wide-metal spacing and more). Returns the errors as a list of
# {message count}; empty when Magic finds none. The planner asks this of every plan that routed and
# passed its own checks, and tries the next placement when Magic finds an error.
proc ::ixthal::draw::verify {g plan} {
    variable cells
    variable tries
    if {![info exists tries]} { set tries 0 }
    set name "[dict get $g cell]_check[incr tries]"
    Place ${name}_h $plan
    select top cell
    flatten $name
    load $name
    units microns
    cellname delete ${name}_h
    select top cell
    drc check
    set out {}
    foreach {why boxes} [drc listall why] { lappend out [list $why [llength $boxes]] }
    cellname delete $name
    return $out
}

# A hierarchical cell with the plan's generated devices and painted shapes.
proc ::ixthal::draw::Place {hier plan} {
    variable cells
    cellname create $hier
    load $hier
    units microns
    foreach in [dict get $plan insts] {
        lassign $in row sdnets gnets ox oy geom variant
        box values 0 0 0 0
        getcell [dict get $cells $variant] child 0 0 parent $ox $oy
    }
    paint_shapes [dict get $plan shapes]
}

proc ::ixthal::draw::cell {g plan magdir builddir} {
    variable cells
    set cell [dict get $g cell]
    set site [::ixthal::plan::T site]; set H [::ixthal::plan::T height]
    set K [dict get $plan K]
    set W [expr {$K * $site}]
    set hier ${cell}_placed
    Place $hier $plan
    # flatten into the final cell
    select top cell
    flatten $cell
    load $cell
    units microns
    cellname delete $hier
    # ports, in the CDL's order: inputs, output, VDD, VSS
    set idx 0
    foreach p [::ixthal::shapes::pins $g [dict get $plan pins] $K] {
        lassign $p name x0 y0 x1 y1 class use layer
        box values $x0 $y0 $x1 $y1
        label $name c $layer
        select clear
        select area label
        port make [incr idx]
        port class $class
        port use $use
        select clear
    }
    property FIXED_BBOX "0 0 [::ixthal::geom::snap $W] [::ixthal::geom::snap $H]"
    property LEFclass [expr {[llength [dict get $g devices]] ? "CORE" : "CORE SPACER"}]
    property LEFsite [::ixthal::plan::T site_name]
    property LEFsymmetry "X Y"
    # fixed outputs for reproducible files
    file mkdir $magdir $builddir
    set here [pwd]
    cd $magdir
    save $cell
    ::ixthal::stamps::mag [file join $magdir $cell.mag]
    # LEF: each signal pin is its net's Metal1 and its Metal2 pad on the pin's spot; the rest of the
    # net's Metal2, and every other net's metal, is obstruction
    lef write $cell
    set zones [dict create]
    dict for {net spot} [dict get $plan pins] {
        lassign $spot x y
        dict lappend zones $net [::ixthal::geom::centred $x $y [::ixthal::plan::T pin_w] [::ixthal::plan::T pin_h]]
    }
    ::ixthal::lef::metal_only [file join $magdir $cell.lef] {Metal1 Metal2} $zones
    cd $builddir
    gds datestamp no
    gds write $cell
    ::ixthal::stamps::gds [file join $builddir $cell.gds]
    # the problems Magic reports while writing GDS (none expected)
    set nfb [feedback count]
    cd $here
    if {$nfb > 0} {
        set msgs {}
        for {set i 0} {$i < $nfb} {incr i} { lappend msgs [feedback why $i] }
        error "draw: Magic reported $nfb problems writing $cell: $msgs"
    }
    # the plan in words, for the cell's report: `key value` lines
    set f [open [file join $builddir $cell.plan] w]
    puts $f "cell $cell"
    puts $f "sites $K"
    puts $f "width_um [::ixthal::geom::snap $W]"
    if {![llength [dict get $g devices]]} {
        # a cell without devices is as wide as it is asked to be: that is its lower bound too
        puts $f "lower_bound_sites $K"
        puts $f "lower_bound_um [::ixthal::geom::snap $W]"
        puts $f "lower_bound_slots 0"
    }
    if {[dict exists $plan lower_bound]} {
        lassign [dict get $plan lower_bound] lbs lbum lbslots
        puts $f "lower_bound_sites $lbs"
        puts $f "lower_bound_um $lbum"
        puts $f "lower_bound_slots $lbslots"
        puts $f "attempts [dict get $plan attempts]"
        puts $f "widened [dict get $plan widened]"
        puts $f "nmos_chains [dict get $plan nchains]"
        puts $f "pmos_chains [dict get $plan pchains]"
    }
    dict for {net spot} [dict get $plan pins] { puts $f "pin $net $spot" }
    close $f
}
