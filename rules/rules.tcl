# Ixthal rule table: reads the rule values of the kit's KLayout DRC deck.
# The deck's Ruby rule files read the same JSON file (key drc_rules) as drc_rules['M1_b'];
# here the values come back as a Tcl dict under the deck's own names (M1_b, Cnt_c, NW_e ...).
# (The deck, ihp-sg13g2.drc get_drc_values, also reads the kit's sg13g2_tech_mod.json and merges
# this file's values over it, so for every key this file holds its value is the one the deck uses.)
package require json

namespace eval ::ixthal::rules {
    variable table {}
    variable source {}
}

# Path of the deck's rule-value file under PDK_ROOT.
proc ::ixthal::rules::deck_path {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "rule table: PDK_ROOT is not set, so the kit's DRC deck cannot be found"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
}

# Parse a deck JSON file into a dict {name value ...}. Any problem stops with an error naming the file.
# The file must be exactly one JSON document (tcllib's json2dict alone accepts trailing text), an object
# with key drc_rules holding an object of rule values; each value a JSON number.
proc ::ixthal::rules::parse {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "rule table: cannot read deck file $path"
    }
    if {[catch {
        set f [open $path r]
        set text [read $f]
        close $f
    } msg]} {
        error "rule table: cannot read deck file $path ($msg)"
    }
    if {[catch {::json::json2dict $text} top]} {
        error "rule table: $path is not valid JSON ($top)"
    }
    if {![::json::validate $text] || [catch {::json::many-json2dict $text} docs] || [llength $docs] != 1} {
        error "rule table: $path is not valid JSON (not exactly one well-formed document)"
    }
    if {[catch {dict exists $top drc_rules} has] || !$has} {
        error "rule table: $path has no key drc_rules"
    }
    set rules [dict get $top drc_rules]
    if {[catch {dict size $rules} n] || $n == 0} {
        error "rule table: $path key drc_rules holds no rule values"
    }
    # The deck marks a rule it does not define with the text "No value" (LBE_h in 0.3.0);
    # such a rule is kept as text and refused by get. Any other value that is not a JSON number
    # (NaN, Inf, hex, text) stops the parse.
    dict for {k v} $rules {
        if {![regexp {^-?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][+-]?[0-9]+)?$} $v] && $v ne "No value"} {
            error "rule table: $path rule $k has a non-numeric value '$v'"
        }
    }
    return $rules
}

# Load the table once (from the deck, or from an explicit path for tests).
proc ::ixthal::rules::load {{path {}}} {
    variable table
    variable source
    # a failed load leaves no table behind, so a later get cannot use stale values
    set table {}
    set source {}
    if {$path eq {}} { set path [deck_path] }
    set table [parse $path]
    set source $path
    return $table
}

# Ask for a rule by the deck's name; an unknown name stops the run.
proc ::ixthal::rules::get {name} {
    variable table
    variable source
    if {[dict size $table] == 0} {
        error "rule table: no table loaded (call ::ixthal::rules::load first)"
    }
    if {![dict exists $table $name]} {
        error "rule table: unknown rule '$name' (not in $source)"
    }
    set v [dict get $table $name]
    if {![string is double -strict $v]} {
        error "rule table: rule '$name' has no numeric value in $source ('$v')"
    }
    return $v
}
