# Ixthal synthesiser: runs inside Magic 8.3 with the kit's tech file.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc synth/synth.tcl
#
# Environment: IXTHAL_ROOT (repository), IXTHAL_CELL (cell name), IXTHAL_GNET (gate netlist; empty
# for a cell without devices, such as a fill), IXTHAL_SITES (width in sites for such a cell),
# IXTHAL_MAG (folder for the .mag and .lef), IXTHAL_BUILD (folder for GDS and the run's report).
# Writes <cell>.mag and <cell>.lef into IXTHAL_MAG, <cell>.gds into IXTHAL_BUILD.
# Any error stops Magic with exit code 1 before anything is written.

proc ixthal_main {} {
    global env
    set env(PDK) ihp-sg13g2
    set root $env(IXTHAL_ROOT)
    set cell $env(IXTHAL_CELL)
    foreach f {rules/rules.tcl synth/template.tcl synth/gnet.tcl synth/order.tcl synth/place.tcl synth/route.tcl
               synth/geom.tcl synth/devgeom.tcl synth/plan.tcl synth/shapes.tcl synth/stamps.tcl synth/lef.tcl
               synth/magic_draw.tcl} {
        uplevel #0 [list source [file join $root $f]]
    }
    ::ixthal::rules::load
    ::ixthal::geom::init
    set tmpl [::ixthal::template::load [file join $root template ixthal12t.tcl]]
    set ::ixthal::plan::tmpl $tmpl
    set gpath $env(IXTHAL_GNET)
    if {$gpath ne ""} {
        set g [::ixthal::gnet::read $gpath]
        if {[dict get $g cell] ne $cell} {
            error "synth: $gpath describes [dict get $g cell], not $cell"
        }
        set devgeom [::ixthal::draw::measure [::ixthal::plan::variants $g] $env(IXTHAL_BUILD)]
        set plan [::ixthal::plan::cell $g $tmpl $devgeom ::ixthal::draw::verify]
    } else {
        set g [dict create cell $cell inputs {} output {} supplies {VDD VSS} devices {}]
        set K $env(IXTHAL_SITES)
        lassign [::ixthal::shapes::frame $K VDD VSS] frame framew
        set plan [dict create K $K insts {} shapes $frame pins {}]
    }
    ::ixthal::draw::cell $g $plan $env(IXTHAL_MAG) $env(IXTHAL_BUILD)
}

if {[catch {ixthal_main} err]} {
    puts stderr "IXTHAL SYNTH ERROR: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
