# Unit tests of the rule-table reader (rules/rules.tcl).
# Run: tclsh tests/unit/rules.test   (exit status 1 when any test fails)
# Fixtures: tests/cases/rules/ (small.json well-formed; the others malformed as named).
# The kit-deck tests need PDK_ROOT; without it they FAIL (a check that cannot run is not a pass).
package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set ::env(PDK) ihp-sg13g2
source [file join $root rules rules.tcl]
set cases [file join $root tests cases rules]
proc fx {name} { return [file join $::cases $name] }

# the error text of a load, or "loaded N"
proc try_load {path} {
    if {[catch {::ixthal::rules::load $path} msg]} { return $msg }
    return "loaded [dict size $msg]"
}

# ---------------------------------------------------------------- the kit's deck
test deck-1 {the kit's deck loads: 378 values, key rules numeric} -body {
    set t [::ixthal::rules::load]
    list [dict size $t] [::ixthal::rules::get grid] \
        [string is double -strict [::ixthal::rules::get M1_b]] \
        [string is double -strict [::ixthal::rules::get Cnt_c]] \
        [string is double -strict [::ixthal::rules::get NW_e]] \
        [string is double -strict [::ixthal::rules::get pSD_c]]
} -result {378 0.005 1 1 1 1}
test deck-2 {the deck's path is under PDK_ROOT, in the KLayout DRC rule decks} -body {
    string match [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks *] [::ixthal::rules::deck_path]
} -result 1
test deck-3 {the deck's "No value" rule loads but is refused by get, naming it} -body {
    ::ixthal::rules::load
    ::ixthal::rules::get LBE_h
} -returnCodes error -match glob -result {*rule 'LBE_h' has no numeric value*}
test deck-4 {PDK_ROOT unset: the deck cannot be found, and the error says so} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set r [catch {::ixthal::rules::deck_path} msg]
    set ::env(PDK_ROOT) $saved
    list $r [string match {*PDK_ROOT is not set*} $msg]
} -result {1 1}

# ---------------------------------------------------------------- a well-formed small table
test small-1 {small table: values by the deck's names} -body {
    ::ixthal::rules::load [fx small.json]
    list [::ixthal::rules::get M1_b] [::ixthal::rules::get Cnt_c] [::ixthal::rules::get LU_a] [::ixthal::rules::get NW_e]
} -result {0.18 0.07 20 2.4e-1}
test small-2 {unknown rule name: error naming the rule and the file} -body {
    ::ixthal::rules::load [fx small.json]
    ::ixthal::rules::get M1_zz
} -returnCodes error -match glob -result "*unknown rule 'M1_zz'*small.json*"
test small-3 {rule names are matched exactly (case matters)} -body {
    ::ixthal::rules::load [fx small.json]
    ::ixthal::rules::get m1_b
} -returnCodes error -match glob -result "*unknown rule 'm1_b'*"
test small-4 {"No value" rule refused by get} -body {
    ::ixthal::rules::load [fx small.json]
    ::ixthal::rules::get LBE_h
} -returnCodes error -match glob -result "*LBE_h*small.json*"

# ---------------------------------------------------------------- missing or garbled decks
foreach {id file pattern} {
    missing      nosuch.json            {*cannot read deck file*nosuch.json*}
    truncated    truncated.json         {*truncated.json is not valid JSON*}
    garbled      garbled.json           {*garbled.json is not valid JSON*}
    trailing     trailing.json          {*trailing.json is not valid JSON*}
    two-docs     two_documents.json     {*two_documents.json is not valid JSON*}
    empty        empty.json             {*empty.json is not valid JSON*}
    no-key       no_drc_rules.json      {*no_drc_rules.json has no key drc_rules*}
    array        array.json             {*array.json has no key drc_rules*}
    empty-rules  empty_drc_rules.json   {*empty_drc_rules.json key drc_rules holds no rule values*}
    scalar-rules scalar_drc_rules.json  {*scalar_drc_rules.json key drc_rules holds no rule values*}
    nonnumeric   nonnumeric.json        {*nonnumeric.json rule M1_b has a non-numeric value '0.18x'*}
    nan          nan.json               {*nan.json rule M1_b has a non-numeric value 'NaN'*}
    nested       nested.json            {*nested.json rule M1_b has a non-numeric value*}
} {
    test bad-$id "$file: the load stops with an error naming the file (and the rule)" -body {
        try_load [fx $file]
    } -match glob -result $pattern
}
test bad-directory {a directory instead of a file} -body {
    try_load $cases
} -match glob -result {*cannot read deck file*rules*}
test bad-clears {a failed load leaves no table: a later get fails instead of reading stale values} -body {
    ::ixthal::rules::load [fx small.json]
    catch {::ixthal::rules::load [fx garbled.json]}
    ::ixthal::rules::get M1_b
} -returnCodes error -match glob -result {*no table loaded*}
test get-before-load {get with no table} -body {
    namespace eval ::ixthal::rules { set table {} }
    ::ixthal::rules::get M1_b
} -returnCodes error -match glob -result {*no table loaded*}

# ---------------------------------------------------------------- numbers: one side passes, the other fails
set tmp [file join $root build netlist rules-unit.[pid]]
file mkdir $tmp
proc one_value {v} {
    set p [file join $::tmp v.json]
    set f [open $p w]
    puts $f "\{\"drc_rules\": \{\"M1_b\": $v\}\}"
    close $f
    return [try_load $p]
}
foreach {id v want} {
    plain     0.18      {loaded 1}
    integer   20        {loaded 1}
    exponent  1.8e-1    {loaded 1}
    negative  -0.5      {loaded 1}
    text      "\"0.18x\"" {*non-numeric*}
    string    "\"0.18\""  {loaded 1}
    inf       "\"Inf\""   {*non-numeric*}
    hex       "\"0x12\""  {*non-numeric*}
    blank     "\"\""      {*non-numeric*}
    boolean   true      {*non-numeric*}
    null      null      {*non-numeric*}
} {
    test value-$id "rule value $v" -body { one_value $v } -match glob -result $want
}

set failed $::tcltest::numTests(Failed)
file delete -force $tmp
cleanupTests
if {$failed > 0} { exit 1 }
