# Prints one field of a cell's entry in netlist/cells.json (empty when the entry has no such field).
#   tclsh synth/cellinfo.tcl netlist/cells.json CELL FIELD
package require json
lassign $argv path cell field
set f [open $path r]; set d [::json::json2dict [read $f]]; close $f
if {![dict exists $d cells $cell]} { puts stderr "cellinfo: $cell is not in $path"; exit 1 }
if {[dict exists $d cells $cell $field]} { puts [dict get $d cells $cell $field] } else { puts "" }
