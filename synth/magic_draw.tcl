# The Magic side of the synthesiser: measures the kit's device generators, places one generated
# device per transistor, paints the planned shapes, labels the ports, flattens, and writes the
# .mag, GDS and LEF.
namespace eval ::ixthal::draw {}

# Generator parameters for one device: one finger, the gate contact towards the middle of the cell
# (top for NMOS, bottom for PMOS), no generator vias (the synthesiser routes), no guard ring.
proc ::ixthal::draw::params {d} {
    set top [expr {[dict get $d type] eq "nmos"}]
    return [dict create w [dict get $d w] l [dict get $d l] m 1 nf 1 topc $top botc [expr {!$top}] \
                viasrc 0 viadrn 0 viagate 0 guard 0 doports 0]
}

proc ::ixthal::draw::gen {d} {
    set lib [expr {[dict get $d type] eq "nmos" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
    set p [params $d]
    # the generator's own parameter check (gencell_makecell skips it)
    set checked [${lib}_check [dict merge [${lib}_defaults] $p]]
    return [magic::gencell_makecell $lib {*}$p]
}

proc ::ixthal::draw::bbox_of {type} {
    select clear
    select area $type
    set b [select bbox]
    select clear
    return $b
}

# Geometry of each generated device relative to its gate-contact centre (x: gate centre).
proc ::ixthal::draw::measure {g} {
    set out [dict create]
    foreach d [dict get $g devices] {
        set name [gen $d]
        load $name
        units microns
        select top cell
        box values {*}[box values]
        set diff [expr {[dict get $d type] eq "nmos" ? "ndiff" : "pdiff"}]
        set dc [expr {[dict get $d type] eq "nmos" ? "ndc" : "pdc"}]
        # a box as tall as the cell holds any one device
        set big [::ixthal::plan::T height]
        box values -$big -$big $big $big
        lassign [bbox_of pc] px0 py0 px1 py1
        set pcx [expr {($px0 + $px1) / 2.0}]; set pcy [expr {($py0 + $py1) / 2.0}]
        box values -$big -$big $big $big
        lassign [bbox_of $diff] ax0 ay0 ax1 ay1
        box values -$big -$big $big $big
        lassign [bbox_of $dc] cx0 cy0 cx1 cy1
        dict set out [dict get $d name] [dict create cell $name pcx $pcx pcy $pcy \
            act_x0 [expr {$ax0 - $pcx}] act_x1 [expr {$ax1 - $pcx}] \
            act_y0 [expr {$ay0 - $pcy}] act_y1 [expr {$ay1 - $pcy}] \
            sdc_x1 [expr {$cx1 - $pcx}] sdc_y0 [expr {$cy0 - $pcy}] sdc_y1 [expr {$cy1 - $pcy}]]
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

proc ::ixthal::draw::cell {g plan devgeom magdir builddir} {
    set cell [dict get $g cell]
    set site [::ixthal::plan::T site]; set track [::ixthal::plan::T track]; set H [::ixthal::plan::T height]
    set K [dict get $plan K]
    set W [expr {$K * $site}]
    set hier ${cell}_placed
    cellname create $hier
    load $hier
    units microns
    # devices: one generated cell per transistor, its gate-contact centre on the gate row
    set devmap [dict create]
    foreach d [dict get $g devices] { dict set devmap [dict get $d name] $d }
    foreach {cols kind} [list [dict get $plan ncols] n [dict get $plan pcols] p] {
        set row [::ixthal::plan::T [expr {$kind eq "n" ? "row_ngate" : "row_pgate"}]]
        foreach c $cols {
            lassign $c k what net dev
            if {$what ne "gate"} continue
            set dg [dict get $devgeom $dev]
            box values 0 0 0 0
            getcell [dict get $dg cell] child [dict get $dg pcx] [dict get $dg pcy] \
                parent [::ixthal::geom::snap [expr {$k * $site}]] [::ixthal::geom::snap [expr {$row * $track}]]
        }
    }
    lassign [dict get $g supplies] vdd vss
    set shapes [::ixthal::shapes::frame $K]
    if {[llength [dict get $g devices]]} {
        lappend shapes {*}[::ixthal::shapes::row [dict get $plan ncols] n $devgeom $vdd $vss]
        lappend shapes {*}[::ixthal::shapes::row [dict get $plan pcols] p $devgeom $vdd $vss]
        lappend shapes {*}[::ixthal::shapes::routes [dict get $plan routes]]
    }
    paint_shapes $shapes
    # flatten into the final cell
    select top cell
    flatten $cell
    load $cell
    units microns
    cellname delete $hier
    # ports, in the CDL's order: inputs, output, VDD, VSS
    set pinshapes [::ixthal::shapes::pins $g [dict get $plan pins] $K]
    set idx 0
    foreach p $pinshapes {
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
    # LEF: each pin is its net's routing metal; the other nets' metal is obstruction
    lef write $cell
    ::ixthal::lef::metal_only [file join $magdir $cell.lef] {Metal1 Metal2}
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
        puts stderr "synth: Magic reported $nfb problems writing $cell: $msgs"
    }
    # the plan in words, for the cell's report
    set f [open [file join $builddir $cell.plan] w]
    puts $f "cell $cell sites $K width [::ixthal::geom::snap $W]"
    puts $f "nmos_chains [dict exists $plan nchains] [expr {[dict exists $plan nchains] ? [dict get $plan nchains] : {}}]"
    puts $f "pmos_chains [expr {[dict exists $plan pchains] ? [dict get $plan pchains] : {}}]"
    dict for {net spot} [dict get $plan pins] { puts $f "pin $net column [lindex $spot 0] row [lindex $spot 1]" }
    close $f
}
