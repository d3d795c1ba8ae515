# Rule-table check: the table the synthesiser loads (rules/rules.tcl) must equal the kit's deck,
# value for value. The deck is read a second time by an independent parser (Python's json module),
# so a value edited, dropped or added on the way into the synthesiser fails the check.
#   tclsh rules/check.tcl ?deck.json?
# Prints `GATE rules deck PASS|FAIL <figure>`; exit code 0 only on PASS.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root rules rules.tcl]

proc verdict {ok figure} {
    puts "GATE rules deck [expr {$ok ? "PASS" : "FAIL"}] $figure"
    exit [expr {$ok ? 0 : 1}]
}

if {[catch {
    set deck [expr {[llength $argv] ? [lindex $argv 0] : [::ixthal::rules::deck_path]}]
    set table [::ixthal::rules::load $deck]
} err]} { verdict 0 "loader: $err" }

set py {
import json, sys
d = json.load(open(sys.argv[1]))["drc_rules"]
for k, v in d.items():
    print(k, repr(v) if isinstance(v, (int, float)) else "TEXT:" + str(v).replace(" ", "_"))
}
if {[catch {exec python3 -c $py $deck} ref]} { verdict 0 "independent parser failed: $ref" }
set n 0
set bad {}
set seen [dict create]
foreach line [split $ref \n] {
    if {[llength $line] != 2} { verdict 0 "unparsed line from the independent parser: $line" }
    lassign $line k v
    dict set seen $k 1
    incr n
    if {![dict exists $table $k]} { lappend bad "$k missing"; continue }
    set t [dict get $table $k]
    if {[string match TEXT:* $v]} {
        if {[string map {" " _} $t] ne [string range $v 5 end]} { lappend bad "$k '$t' vs deck '$v'" }
    } elseif {![string is double -strict $t] || $t != $v} {
        lappend bad "$k $t vs deck $v"
    }
}
dict for {k v} $table {
    if {![dict exists $seen $k]} { lappend bad "$k not in the deck" }
}
if {$n == 0} { verdict 0 "no values read from $deck" }
if {[llength $bad]} { verdict 0 "[llength $bad] of $n values differ: [lrange $bad 0 4]" }
verdict 1 "$n values equal to the deck"
