# Tests of the datasheet writer (views/datasheet.tcl) and its check (signoff/datasheet_check.tcl, gate
# datasheet). Run: tclsh tests/unit/datasheet.test
# The page checks run on the committed page of the first characterised cell of netlist/cells.json and
# the committed lib/ (and the kit's Liberty under $PDK_ROOT), each test changing one line of a copy of
# the page's text. The picture tests and the whole-gate runs need build/<CELL>/<CELL>.gds (make) and
# $PYTHON_EXE with the klayout module; they fail without them.
package require tcltest
namespace import ::tcltest::*
package require json

set ROOT [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set TMP [file join $ROOT build tests datasheet]
file delete -force $TMP
file mkdir $TMP
set TCLSH [info nameofexecutable]
set ::env(PDK) ihp-sg13g2

source [file join $ROOT views datasheet.tcl]
source [file join $ROOT signoff datasheet_check.tcl]

proc rfile {path} { set f [open $path]; fconfigure $f -encoding utf-8; set t [read $f]; close $f; return $t }
proc wfile {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]; fconfigure $f -encoding utf-8; puts -nonewline $f $text; close $f
    return $path
}

# the first characterised cell (the tests name no cell)
set CJ [::json::json2dict [rfile [file join $ROOT netlist cells.json]]]
set CELL {}
dict for {c e} [dict get $CJ cells] {
    if {$CELL eq {} && [dict exists $e characterise] && [dict get $e characterise]} { set CELL $c }
}
set LIB [file join $ROOT lib]
set PAGEFILE [file join $ROOT cells $CELL $CELL.datasheet.md]
set PAGE [rfile $PAGEFILE]
set GDS [file join $ROOT build $CELL $CELL.gds]
set NUM [::json::json2dict [rfile [file join $ROOT spec numbers.json]]]
set DS [dict get $NUM datasheet]

proc check {text {lib {}}} {
    if {$lib eq {}} { set lib $::LIB }
    return [::ixthal::dscheck::check_page $::CELL $text $lib]
}
# the page with the first line matching RE changed by `regsub SUB WITH` on that line
proc edit {re sub with} {
    set out {}
    set done 0
    foreach l [split $::PAGE \n] {
        if {!$done && [regexp $re $l]} { set l [regsub $sub $l $with]; set done 1 }
        lappend out $l
    }
    if {!$done} { error "no line matches $re" }
    return [join $out \n]
}
# the i-th cell (0-based, after the leading pipe) of the first row matching RE
proc cellof {re i} {
    foreach l [split $::PAGE \n] { if {[regexp $re $l]} { return [lindex [::ixthal::dscheck::cells $l] $i] } }
    error "no row matches $re"
}
# one printed number moved by k units of its last digit
proc step {x k} {
    regexp {\.([0-9]+)$} $x -> d
    set n [string length $d]
    return [format %.${n}f [expr {$x + $k * 10.0 ** (-$n)}]]
}
proc gate {args} {
    set rc [catch {exec $::TCLSH [file join $::ROOT signoff datasheet_check.tcl] {*}$args 2>@1} out]
    return [list $rc $out]
}
proc gate_args {page lib} {
    return [list -cell $::CELL -page $page -lib $lib -regenlib $::LIB -png [file join $::ROOT build $::CELL $::CELL.png] \
                -gds $::GDS -out [file join $::TMP out]]
}

# ---------------------------------------------------------------------------------------------------
test ds-1 {the committed page of the first characterised cell matches the committed Liberty and the kit's} -body {
    check $PAGE
} -result {}

test ds-2 {the committed page equals the writer's page from the committed lib/ (the page is current)} -body {
    expr {[::ixthal::dsw::make_page $CELL $LIB] eq $PAGE}
} -result 1

test ds-3 {a figure of the cell one rounding step off fails, up and down, and the line is named} -body {
    set v [cellof {^\| tt / \S+ \| cell_rise ps} 2]
    lassign [split $v –] lo hi
    set r {}
    foreach k {1 -1} {
        set b [check [edit {^\| tt / \S+ \| cell_rise ps} "\\| $lo–" "| [step $lo $k]–"]]
        lappend r [llength $b] [string match "line *: tt cell_rise P1: $CELL *" [lindex $b 0]]
    }
    set r
} -result {1 1 1 1}

test ds-4 {a kit figure one rounding step off fails (delay, power, area, leakage, capacitance); the area row is compared at each of the three corners} -body {
    set r {}
    set v [cellof {^\| ss / \S+ \| fall_power fJ} 3]
    lassign [split $v –] lo hi
    lappend r [llength [check [edit {^\| ss / \S+ \| fall_power fJ} "–$hi \\|" "–[step $hi 1] |"]]]
    set a [cellof {^\| area um² } 3]
    lappend r [llength [check [edit {^\| area um² } "\\| $a \\|" "| [step $a -1] |"]]]
    set l [cellof {^\| leakage pW.* ff / } 3]
    regexp {^(\S+) } $l -> lk
    lappend r [llength [check [edit {^\| leakage pW.* ff / } "\\| $lk \\(" "| [step $lk 1] ("]]]
    set c [cellof {^\| tt / \S+ \| [0-9.]+ / } end]
    regexp {^(\S+) / } $c -> cr
    lassign [split $cr –] crlo crhi
    lappend r [llength [check [edit {^\| tt / \S+ \| [0-9.]+ / } "\\| $crlo–" "| [step $crlo 1]–"]]]
} -result {1 3 1 1}

test ds-5 {a ratio one rounding step off fails} -body {
    set v [cellof {^\| tt / \S+ \| cell_fall ps} 4]
    llength [check [edit {^\| tt / \S+ \| cell_fall ps} "\\| $v \\|" "| [step $v 1] |"]]
} -result 1

test ds-6 {min for max: a range written reversed fails (arc figures, kit arc figures, leakage states, kit capacitance)} -body {
    set r {}
    foreach {re i} [list {^\| tt / \S+ \| cell_rise ps} 2 {^\| tt / \S+ \| cell_rise ps} 3] {
        set v [cellof $re $i]
        lassign [split $v –] lo hi
        lappend r [llength [check [edit $re "\\| $v \\|" "| $hi–$lo |"]]]
    }
    set l [cellof {^\| leakage pW.* tt / } 2]
    regexp {\((\S+)–(\S+)\)} $l -> lo hi
    lappend r [llength [check [edit {^\| leakage pW.* tt / } "\\($lo–$hi\\)" "($hi–$lo)"]]]
    set c [cellof {^\| ff / \S+ \| [0-9.]+ / } end]
    regexp {^(\S+)–(\S+) / } $c -> lo hi
    lappend r [llength [check [edit {^\| ff / \S+ \| [0-9.]+ / } "\\| $lo–$hi /" "| $hi–$lo /"]]]
} -result {1 1 1 1}

test ds-7 {the least and greatest over the arcs do not depend on the arcs' order: both orders give the same range, and the check reads a reversed range as wrong both ways} -body {
    set d1 [dict create inputs {A B} arcs {A {cell_rise {P1 0.2}} B {cell_rise {P1 0.3}}}]
    set d2 [dict create inputs {B A} arcs {A {cell_rise {P1 0.2}} B {cell_rise {P1 0.3}}}]
    list [::ixthal::dsw::span $d1 cell_rise P1] [::ixthal::dsw::span $d2 cell_rise P1] \
         [::ixthal::dscheck::range_ok 200.0–300.0 200.0 300.0] [::ixthal::dscheck::range_ok 300.0–200.0 200.0 300.0] \
         [::ixthal::dscheck::range_ok 250.0 200.0 300.0] [::ixthal::dscheck::range_ok 250.0 250.04 249.96]
} -result {{0.2 0.3} {0.2 0.3} 1 0 0 1}

test ds-8 {swapped rise and fall fail: the cell_rise and cell_fall rows exchanged, the rise_power and fall_power rows exchanged, a pin's rise and fall capacitance exchanged} -body {
    set r {}
    foreach {a b u} {cell_rise cell_fall ps rise_power fall_power fJ} {
        set lines [split $PAGE \n]
        set ia [lsearch -regexp $lines "^\\| tt / \\S+ \\| $a $u"]
        set ib [lsearch -regexp $lines "^\\| tt / \\S+ \\| $b $u"]
        set la [lindex $lines $ia]; set lb [lindex $lines $ib]
        lset lines $ia [string map [list " $b $u" " $a $u"] $lb]
        lset lines $ib [string map [list " $a $u" " $b $u"] $la]
        lappend r [expr {[llength [check [join $lines \n]]] > 0}]
    }
    set c [cellof {^\| tt / \S+ \| [0-9.]+ / } 1]
    lassign [split [string map {" / " /} $c] /] cr cf
    lappend r [expr {[llength [check [edit {^\| tt / \S+ \| [0-9.]+ / } "\\| $cr / $cf \\|" "| $cf / $cr |"]]] > 0}]
} -result {1 1 1}

test ds-9 {a page line that cannot be parsed fails and is named; a missing figure row fails} -body {
    set b1 [check "$PAGE\nTypical values are good.\n"]
    set lines [split $PAGE \n]
    set i [lsearch -regexp $lines {^\| ss / \S+ \| rise_transition ps}]
    set b2 [check [join [lreplace $lines $i $i] \n]]
    list [llength $b1] [string match "line * cannot be parsed: 'Typical values are good.'" [lindex $b1 0]] \
         [string match "the page has no rise_transition row at ss / *" [lindex $b2 0]]
} -result {1 1 1}

test ds-10 {a wrong kit cell fails: another listed kit cell named in place of the chosen one} -body {
    set k [regexp -inline {## Kit cell: (\S+)} $PAGE]
    set other [lindex [lsearch -all -inline -not -exact [dict get $DS kit_cells] [lindex $k 1]] 0]
    expr {[llength [check [string map [list [lindex $k 1] $other] $PAGE]]] > 0}
} -result 1

test ds-11 {a missing Liberty fails: check_page names it, and the gate prints FAIL} -body {
    set empty [file join $TMP nolib]
    file mkdir $empty
    set b [check $PAGE $empty]
    lassign [gate {*}[gate_args $PAGEFILE $empty]] rc out
    list [string match "Liberty: *does not exist*" [lindex $b 0]] $rc [regexp "^GATE datasheet $CELL FAIL Liberty: " $out]
} -result {1 1 1}

test ds-12 {a missing page fails the gate} -body {
    lassign [gate {*}[gate_args [file join $TMP nokit.datasheet.md] $LIB]] rc out
    list $rc [regexp "^GATE datasheet $CELL FAIL no page: missing " $out]
} -result {1 1}

test ds-13 {the whole gate passes on the committed page; a page that differs from a regeneration only in a blank line fails as not current} -body {
    lassign [gate {*}[gate_args $PAGEFILE $LIB]] rc1 out1
    set p [wfile [file join $TMP extra.datasheet.md] "$PAGE\n"]
    lassign [gate {*}[gate_args $p $LIB]] rc2 out2
    list $rc1 [regexp "^GATE datasheet $CELL PASS " $out1] $rc2 [regexp "FAIL the page is not current" $out2]
} -result {0 1 1 1}

# ---- the picture ------------------------------------------------------------------------------------------
# An 8-bit RGB PNG of w x h pixels, colour (r g b) everywhere (filter 0 rows).
proc png {path w h rgb} {
    set row [binary format c 0][string repeat [binary format cucucu {*}$rgb] $w]
    set raw [string repeat $row $h]
    set ihdr [binary format IIcucucucucu $w $h 8 2 0 0 0]
    set out "\x89PNG\r\n\x1a\n"
    foreach {t d} [list IHDR $ihdr IDAT [zlib compress $raw] IEND {}] {
        append out [binary format I [string length $d]] $t $d [binary format Iu [zlib crc32 "$t$d"]]
    }
    set f [open $path wb]; puts -nonewline $f $out; close $f
    return $path
}

test ds-14 {the picture: the rendered one passes; a blank image, a wrong aspect ratio, a cut file and a missing file fail} -body {
    set good [file join $ROOT build $CELL $CELL.png]
    lassign [::ixthal::dscheck::gds_size $GDS $CELL] gw gh
    set h [expr {int(round(400 * $gh / $gw))}]
    set blank [png [file join $TMP blank.png] 400 $h {255 255 255}]
    set wide [png [file join $TMP wide.png] 400 [expr {int($h / 1.2)}] {255 255 255}]
    set f [open $good rb]; set b [read $f]; close $f
    set cut [file join $TMP cut.png]
    set f [open $cut wb]; puts -nonewline $f [string range $b 0 end-40]; close $f
    list [::ixthal::dscheck::check_png $good $GDS $CELL $DS] \
         [regexp {pixels drawn} [::ixthal::dscheck::check_png $blank $GDS $CELL $DS]] \
         [regexp {aspect off} [::ixthal::dscheck::check_png $wide $GDS $CELL $DS]] \
         [regexp {picture: .*(cut short|CRC|no IHDR)} [::ixthal::dscheck::check_png $cut $GDS $CELL $DS]] \
         [regexp {picture: missing} [::ixthal::dscheck::check_png [file join $TMP nokit.png] $GDS $CELL $DS]]
} -result {{} 1 1 1 1}

# ---- the kit cell rule on the kit's own cells --------------------------------------------------------------
set KITLIB [file join $::env(PDK_ROOT) [dict get $NUM pdk] [dict get $DS kit_lib] [dict get $NUM anchor corners typ lib]]
set PTS [::ixthal::dsw::points $DS]
set KITS {}
foreach k [dict get $DS kit_cells] { lappend KITS $k [::ixthal::dsw::cell_data $KITLIB $k $PTS] }
proc fcell {fn ins {st {}}} {
    if {$st eq {}} { return [dict create inputs $ins output Z function [list function $fn]] }
    return [dict create inputs $ins output Z function [list state_function IQ] statetable [list [join $ins { }] IQ $st]]
}

test ds-15 {the kit cell of a function cell with a listed kit cell's function is that cell: (A|B), !A} -body {
    list [lrange [::ixthal::dsw::choose_kit X [fcell "(A|B)" {A B}] $KITS] 0 1] \
         [lrange [::ixthal::dsw::choose_kit X [fcell "!A" {A}] $KITS] 0 1]
} -result {{sg13g2_or2_1 1} {sg13g2_inv_1 1}}

test ds-16 {the kit cell of a statetable cell is the nearest share of the same sense: 2 of 2 an AND, 1 of 2 an OR, 2 of 3 (share 1/2) nearer the OR (3/4) than the AND4 (1/16)} -body {
    set th22 [::ixthal::libw::statetable_rows {A B} {1 1} 2]
    set th12 [::ixthal::libw::statetable_rows {A B} {1 1} 1]
    set th23 [::ixthal::libw::statetable_rows {A B C} {1 1 1} 2]
    list [lrange [::ixthal::dsw::choose_kit X [fcell {} {A B} $th22] $KITS] 0 1] \
         [lrange [::ixthal::dsw::choose_kit X [fcell {} {A B} $th12] $KITS] 0 1] \
         [lrange [::ixthal::dsw::choose_kit X [fcell {} {A B C} $th23] $KITS] 0 1]
} -setup {
    source [file join $ROOT views liberty.tcl]
} -result {{sg13g2_and4_1 0} {sg13g2_or2_1 0} {sg13g2_or2_1 0}}

test ds-17 {the check's own function reading: (A|B), !(A), (A*B*C*D), and a statetable's set rows} -body {
    list [::ixthal::dscheck::truth "(A|B)" {A B}] [::ixthal::dscheck::truth "!(A)" {A}] \
         [::ixthal::dscheck::sense_of [::ixthal::dscheck::truth "(A*B*C*D)" {A B C D}] 4] \
         [::ixthal::dscheck::set_vector {{L L : - : L} {L H : - : N} {H L : - : N} {H H : - : H}} 2] \
         [catch {::ixthal::dscheck::truth "(A|Q)" {A B}}]
} -result {{0 1 1 1} {1 0} positive {0 0 0 1} 1}

test ds-18 {the writer refuses a table point that is not on the index and a cell the Liberty does not hold} -body {
    set pts [list [dict create name P1 slew_ns 0.1 load_pf 0.0234]]
    list [catch {::ixthal::dsw::cell_data [file join $LIB [dict get $NUM corners tt lib].lib] $CELL $pts} e1] \
         [string match "*table point 0.1 is not on the index*" $e1] \
         [catch {::ixthal::dsw::cell_data [file join $LIB [dict get $NUM corners tt lib].lib] nokit $PTS} e2] \
         [string match "*has no cell nokit*" $e2]
} -result {1 1 1 1}

# Bands of colours, top to bottom: {rows {r g b}} ...
proc bands {path w spec} {
    set raw {}
    set h 0
    foreach {n rgb} $spec {
        append raw [string repeat "\x00[string repeat [binary format cucucu {*}$rgb] $w]" $n]
        incr h $n
    }
    set ihdr [binary format IIcucucucucu $w $h 8 2 0 0 0]
    set out "\x89PNG\r\n\x1a\n"
    foreach {t d} [list IHDR $ihdr IDAT [zlib compress $raw] IEND {}] {
        append out [binary format I [string length $d]] $t $d [binary format Iu [zlib crc32 "$t$d"]]
    }
    set f [open $path wb]; puts -nonewline $f $out; close $f
    return $path
}

test ds-19 {the picture's limits (spec/numbers.json datasheet): aspect ratio just inside and just past 5 % on each side, drawn fraction just under and just over the least, one colour too few} -body {
    lassign [::ixthal::dscheck::gds_size $GDS $CELL] gw gh
    set w 400
    set r {}
    # aspect: heights whose ratio error is just inside, just past, on the wide and the tall side
    foreach want {0.045 0.055 -0.045 -0.055} {
        set h [expr {int(round($w * $gh / $gw / (1 + $want)))}]
        set rel [expr {($w / double($h)) / ($gw / $gh) - 1}]
        set drawn [expr {$h / 2}]
        set p [bands [file join $TMP aspect.png] $w [list [expr {$h - $drawn - 3}] {255 255 255} $drawn {0 0 255} 2 {255 0 0} 1 {0 128 0}]]
        lappend r [expr {abs($rel) > [dict get $DS png_ratio_rel_max]}] [llength [::ixthal::dscheck::check_png $p $GDS $CELL $DS]]
    }
    # drawn fraction: background rows leaving just under and just over the least drawn
    set h [expr {int(round($w * $gh / $gw))}]
    set min [dict get $DS png_drawn_frac_min]
    foreach d [list [expr {int($h * $min) - 2}] [expr {int($h * $min) + 2}]] {
        set p [bands [file join $TMP drawn.png] $w [list [expr {$h - $d}] {255 255 255} [expr {$d - 2}] {0 0 255} 1 {255 0 0} 1 {0 128 0}]]
        lappend r [llength [::ixthal::dscheck::check_png $p $GDS $CELL $DS]]
    }
    # colours: the least, and one fewer
    set c [dict get $DS png_colours_min]
    foreach k [list $c [expr {$c - 1}]] {
        set spec [list [expr {$h / 2}] {255 255 255}]
        set rest [expr {$h - $h / 2}]
        for {set i 1} {$i < $k} {incr i} {
            set n [expr {$i < $k - 1 ? 1 : $rest - ($k - 2)}]
            lappend spec $n [list [expr {40 * $i}] 0 0]
        }
        lappend r [llength [::ixthal::dscheck::check_png [bands [file join $TMP colours.png] $w $spec] $GDS $CELL $DS]]
    }
    set r
} -result {0 0 1 1 0 0 1 1 1 0 0 1}

cleanupTests
