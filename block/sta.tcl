# sta.tcl - OpenSTA run of the routed block at one corner (run by block/block.tcl, one `sta` per corner):
#
#   env STA_CORNER=tt STA_LIB=lib/x.lib STA_RC=typ STA_NETLIST=... STA_TOP=... STA_SDC=... [STA_SPEF=...] \
#       STA_INPUTS="a b c d" STA_OUTPUTS=z \
#       sta -no_init -exit block/sta.tcl
#
# Prints (read by ::ixthal::block::sta_read):
#   STA begin <corner> lib <liberty> rc <rc corner>
#   STA read liberty|netlist|spef|sdc <file>
#   ARC <in> <out> <ns>     the largest delay from input port <in> to output port <out> over rise and fall
#                           (arrival at the output minus arrival at the input, along the worst max path)
#   STA end <corner>
# Any failure prints "STA ERROR <what>" and exits 1.

# the worst of several path delays: ::ixthal::block::largest (tests/unit/block.test, both orders)
source [file join [file dirname [file normalize [info script]]] blocklib.tcl]

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { puts "STA ERROR $name is not set"; exit 1 }
    return $::env($name)
}
proc step {what script} {
    if {[catch {uplevel 1 $script} e]} { puts "STA ERROR $what: $e"; exit 1 }
}

set corner  [need STA_CORNER]
set lib     [need STA_LIB]
set rc      [need STA_RC]
set netlist [need STA_NETLIST]
set top     [need STA_TOP]
set sdc     [need STA_SDC]
set spef    [expr {[info exists ::env(STA_SPEF)] ? $::env(STA_SPEF) : ""}]

puts "STA begin $corner lib $lib rc $rc"
step "read_liberty $lib" { read_liberty $lib }
puts "STA read liberty $lib"
step "read_verilog $netlist" { read_verilog $netlist }
step "link_design $top" { link_design $top }
puts "STA read netlist $netlist"
if {$spef ne ""} {
    step "read_spef $spef" { read_spef $spef }
    puts "STA read spef $spef"
}
step "read_sdc $sdc" { read_sdc $sdc }
puts "STA read sdc $sdc"

# the signal ports of the structural netlist (the routed netlist also has VDD and VSS as inout ports)
set ins [need STA_INPUTS]
set outs [need STA_OUTPUTS]
foreach p [concat $ins $outs] {
    if {[get_ports -quiet $p] eq ""} { puts "STA ERROR no port $p in $top"; exit 1 }
}
foreach i $ins {
    foreach o $outs {
        set delays {}
        step "paths $i -> $o" {
            set ends [find_timing_paths -from [get_ports $i] -to [get_ports $o] -path_delay max \
                          -group_path_count 8 -endpoint_path_count 8]
        }
        foreach pe $ends {
            set pts [get_property $pe points]
            if {[llength $pts] < 2} continue
            lappend delays [expr {[get_property [lindex $pts end] arrival] - [get_property [lindex $pts 0] arrival]}]
        }
        if {[llength $delays] == 0} { puts "STA ERROR no timed path from $i to $o"; exit 1 }
        step "worst path $i -> $o" { set worst [::ixthal::block::largest $delays] }
        puts [format "ARC %s %s %.4f" $i $o $worst]
    }
}
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4
puts "STA end $corner"
exit 0
