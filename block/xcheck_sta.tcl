# xcheck_sta.tcl - OpenSTA run of the routed block at one corner, per input edge (run by block/xcheck.tcl beside
# block/sta.tcl, which it does not replace; same inputs, same environment variables):
#
#   env STA_CORNER=tt STA_LIB=... STA_NETLIST=... STA_TOP=... STA_SDC=... STA_SPEF=... \
#       STA_INPUTS="a b c d" STA_OUTPUTS=z  sta -no_init -exit block/xcheck_sta.tcl
#
# Prints (read by ::ixthal::xcheck::sta_xarc_read):
#   XSTA begin <corner>
#   XARC <in> <out> <in_edge> <out_edge> <ns>   the largest max-path delay from input port <in> with edge <in_edge>
#                                               to output port <out> with edge <out_edge> (arrival at the output
#                                               minus arrival at the input); a pair of edges with no path prints
#                                               nothing
#   XSTA end <corner>
# Any failure prints "XSTA ERROR <what>" and exits 1.

# the worst of several path delays: ::ixthal::block::largest (tests/unit/block.test, both orders)
source [file join [file dirname [file normalize [info script]]] blocklib.tcl]

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { puts "XSTA ERROR $name is not set"; exit 1 }
    return $::env($name)
}
proc step {what script} {
    if {[catch {uplevel 1 $script} e]} { puts "XSTA ERROR $what: $e"; exit 1 }
}

set corner [need STA_CORNER]
set lib    [need STA_LIB]
set net    [need STA_NETLIST]
set top    [need STA_TOP]
set sdc    [need STA_SDC]
set spef   [need STA_SPEF]
set ins    [need STA_INPUTS]
set outs   [need STA_OUTPUTS]

puts "XSTA begin $corner"
step "read_liberty $lib" { read_liberty $lib }
step "read_verilog $net" { read_verilog $net }
step "link_design $top" { link_design $top }
step "read_spef $spef" { read_spef $spef }
step "read_sdc $sdc" { read_sdc $sdc }
foreach p [concat $ins $outs] {
    if {[get_ports -quiet $p] eq ""} { puts "XSTA ERROR no port $p in $top"; exit 1 }
}
foreach i $ins {
    foreach o $outs {
        foreach ie {rise fall} {
            foreach oe {rise fall} {
                set delays {}
                step "paths $ie $i -> $oe $o" {
                    set ends [find_timing_paths -${ie}_from [get_ports $i] -${oe}_to [get_ports $o] \
                                  -path_delay max -group_path_count 8 -endpoint_path_count 8]
                }
                foreach pe $ends {
                    set pts [get_property $pe points]
                    if {[llength $pts] < 2} continue
                    lappend delays [expr {[get_property [lindex $pts end] arrival] - [get_property [lindex $pts 0] arrival]}]
                }
                if {[llength $delays]} {
                    step "worst path $ie $i -> $oe $o" { set worst [::ixthal::block::largest $delays] }
                    puts [format "XARC %s %s %s %s %.6f" $i $o $ie $oe $worst]
                }
            }
        }
    }
}
puts "XSTA end $corner"
exit 0
