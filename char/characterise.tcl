# Ixthal characteriser command line.
#
#   tclsh char/characterise.tcl -cell TH22 -netlist FILE ?-out DIR? ?-workers N?
#
# Reads the cell's threshold function (or, for a cell of kind inverter, its input and output) from netlist/cells.json and the corners (every one), table
# indices and thresholds from spec/numbers.json; characterises the cell's SPICE subcircuit (ports: inputs,
# output, VDD, VSS) and writes one result file per corner, DIR/<corner>.json (default
# build/char/<CELL>). Exits non-zero, naming every failed bench, if any value could not be measured.
set here [file dirname [file normalize [info script]]]
source [file join $here char.tcl]

proc ::ixthal::char::cell_from_json {cellname {path {}}} {
    variable root
    if {$path eq {}} { set path [file join $root netlist cells.json] }
    if {![file readable $path]} { error "char: cannot read $path" }
    set f [open $path r]; set t [read $f]; close $f
    if {[catch {::json::json2dict $t} d]} { error "char: $path is not valid JSON" }
    if {![dict exists $d cells $cellname]} { error "char: $path has no cell $cellname" }
    set c [dict get $d cells $cellname]
    if {[dict exists $c kind] && [dict get $c kind] eq "inverter"} {
        foreach k {inputs output} {
            if {![dict exists $c $k]} { error "char: $path cell $cellname has no '$k'" }
        }
        if {[llength [dict get $c inputs]] != 1} { error "char: $path inverter $cellname has inputs {[dict get $c inputs]}, not one" }
        set in [lindex [dict get $c inputs] 0]
        set o [dict get $c output]
        return [describe_inverter $cellname $in $o [list $in $o VDD VSS]]
    }
    if {![dict exists $c kind] || [dict get $c kind] ne "threshold"} {
        error "char: cell $cellname is not a threshold or inverter cell; it has nothing to characterise"
    }
    foreach k {m weights inputs output} {
        if {![dict exists $c $k]} { error "char: $path cell $cellname has no '$k'" }
    }
    return [describe_threshold $cellname [dict get $c inputs] [dict get $c output] [dict get $c m] [dict get $c weights]]
}

proc ::ixthal::char::main {argv} {
    variable root
    set ::env(PDK) ihp-sg13g2
    set opts [dict create -cell {} -netlist {} -out {} -workers {}]
    foreach {k v} $argv {
        if {![dict exists $opts $k]} { error "char: unknown option $k" }
        dict set opts $k $v
    }
    set cname [dict get $opts -cell]
    if {$cname eq {}} { error "char: -cell is required" }
    if {[dict get $opts -netlist] eq {}} { error "char: -netlist is required" }
    set out [dict get $opts -out]
    if {$out eq {}} { set out [file join $root build char $cname] }
    set numbers [load_numbers]
    set corners [dict get $numbers corners]
    set cell [cell_from_json $cname]
    set netlist [file normalize [dict get $opts -netlist]]
    set t0 [clock milliseconds]
    set res [characterise $cell $netlist $corners $out $numbers [dict get $opts -workers]]
    dict for {cn r} $res {
        write_result [file join $out $cn.json] $cell $r $numbers $netlist
    }
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    puts "char: $cname characterised at [join [dict keys $corners] {, }] from $netlist in $dt s; results in $out"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::ixthal::char::main $argv} rc]} {
        puts stderr $rc
        exit 1
    }
    exit $rc
}
