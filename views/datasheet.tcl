# Ixthal datasheet writer: one Markdown page per characterised cell, cells/<CELL>/<CELL>.datasheet.md,
# from the project's Liberty (one file per corner of spec/numbers.json) and the kit's Liberty (the
# corners of spec/numbers.json anchor.corners, paired with ours by their models).
#
#   tclsh views/datasheet.tcl -cell CELL -lib DIR -out FILE
#
# The page holds: the cell's function or statetable as the Liberty writes it; a link to the layout
# picture build/<CELL>/<CELL>.png (build output of views/datasheet_png.py, not committed); the kit
# cell it is set beside and the rule that chose it; area, leakage and input pin capacitance; delay,
# transition and internal power at the table points of spec/numbers.json datasheet.points, for the
# cell and the kit cell, with the ratio of the cell's figure to the kit's. The kit cell is the one of
# datasheet.kit_cells whose function is the cell's, else the nearest by the rule the page states.
# It names no cell: the cell comes from -cell, everything else from the files. Any figure it cannot
# find (a missing file, cell, pin, table or table point) is an error and no page is written.
# The Liberty is read by the small reader below (the datasheet check reads it with its own reader,
# signoff/liberty_read.tcl).
package require json

namespace eval ::ixthal::dsw {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc ::ixthal::dsw::slurp {path} {
    if {![file readable $path]} { error "datasheet: cannot read $path" }
    set f [open $path r]; set t [read $f]; close $f
    return $t
}

# ---- a small Liberty reader --------------------------------------------------------------------
# Statements: {g NAME ARGS BODY} (group), {c NAME ARGS} (complex), {a NAME VALUE} (attribute);
# ARGS is the text between the parentheses, VALUE the attribute's text without quotes.
proc ::ixthal::dsw::lib_parse {text what} {
    set text [regsub -all {/\*.*?\*/} $text { }]
    set text [regsub -all {\\[ \t]*\r?\n} $text { }]
    set i 0
    set body [lib_stmts $text i 0 $what]
    return $body
}

proc ::ixthal::dsw::lib_stmts {text iVar depth what} {
    upvar $iVar i
    set out {}
    while {1} {
        if {[regexp -start $i -indices {\A\s*\}} $text m]} {
            if {!$depth} { error "datasheet: $what: unmatched '\}'" }
            set i [expr {[lindex $m 1] + 1}]
            return $out
        }
        if {[regexp -start $i {\A\s*\Z} $text]} {
            if {$depth} { error "datasheet: $what: a group is not closed" }
            return $out
        }
        if {[regexp -start $i -indices {\A\s*([A-Za-z_][\w.]*)\s*\(([^()]*)\)\s*\{} $text m n a]} {
            set i [expr {[lindex $m 1] + 1}]
            set sub [lib_stmts $text i [expr {$depth + 1}] $what]
            lappend out [list g [string range $text {*}$n] [string range $text {*}$a] $sub]
        } elseif {[regexp -start $i -indices {\A\s*([A-Za-z_][\w.]*)\s*\(([^()]*)\)\s*;} $text m n a]} {
            set i [expr {[lindex $m 1] + 1}]
            lappend out [list c [string range $text {*}$n] [string range $text {*}$a]]
        } elseif {[regexp -start $i -indices {\A\s*([A-Za-z_][\w.]*)\s*:\s*("[^"]*"|[^;"{}]*?)\s*;} $text m n v]} {
            set i [expr {[lindex $m 1] + 1}]
            lappend out [list a [string range $text {*}$n] [string trim [string range $text {*}$v] \"]]
        } else {
            error "datasheet: $what: cannot read '[string range [string trim [string range $text $i end]] 0 40]'"
        }
    }
}

# The text of one cell group of a Liberty file (the kit's files hold hundreds of cells).
proc ::ixthal::dsw::cell_text {text cell what} {
    if {![regexp -indices "\[\\s\]cell\\s*\\(\\s*\"?${cell}\"?\\s*\\)\\s*\\\{" $text m]} {
        error "datasheet: $what has no cell $cell"
    }
    set open [lindex $m 1]
    set depth 0
    foreach b [regexp -all -inline -indices -start $open {[{}]} $text] {
        set p [lindex $b 0]
        if {[string index $text $p] eq "\{"} { incr depth } else { incr depth -1 }
        if {$depth == 0} { return [string range $text [expr {[lindex $m 0] + 1}] $p] }
    }
    error "datasheet: $what: cell $cell is not closed"
}

proc ::ixthal::dsw::sel {stmts kind name} {
    set r {}
    foreach s $stmts { if {[lindex $s 0] eq $kind && [lindex $s 1] eq $name} { lappend r $s } }
    return $r
}

proc ::ixthal::dsw::one {stmts kind name what} {
    set r [sel $stmts $kind $name]
    if {[llength $r] != 1} { error "datasheet: $what: [llength $r] '$name' where one is needed" }
    return [lindex $r 0]
}

proc ::ixthal::dsw::val {stmts name what} {
    return [lindex [one $stmts a $name $what] 2]
}

proc ::ixthal::dsw::num {s what} {
    set s [string trim $s]
    if {![string is double -strict $s]} { error "datasheet: $what: '$s' is not a number" }
    return [expr {double($s)}]
}

# A library's header attribute (nom_temperature, nom_voltage), read from the text before its first cell.
proc ::ixthal::dsw::lib_nom {text name what} {
    set head [string range $text 0 [string first "cell (" $text]]
    if {![regexp "\[\\s\]${name}\\s*:\\s*(\[^;\\s\]+)\\s*;" $head -> v]} { error "datasheet: $what has no $name" }
    return [num $v "$what $name"]
}

# The value of a 2-D table group at the index point (slew, load), which must be on the grid.
proc ::ixthal::dsw::table_at {grp slew load what} {
    set body [lindex $grp 3]
    set i1 [lmap x [split [string trim [lindex [one $body c index_1 $what] 2] \"] ,] {num $x "$what index_1"}]
    set i2 [lmap x [split [string trim [lindex [one $body c index_2 $what] 2] \"] ,] {num $x "$what index_2"}]
    set rows [regexp -all -inline {"[^"]*"} [lindex [one $body c values $what] 2]]
    set a [grid_pos $i1 $slew "$what index_1 (slew)"]
    set b [grid_pos $i2 $load "$what index_2 (load)"]
    if {[llength $rows] != [llength $i1]} { error "datasheet: $what: [llength $rows] rows for [llength $i1] index_1 points" }
    set row [split [string trim [lindex $rows $a] \"] ,]
    if {[llength $row] != [llength $i2]} { error "datasheet: $what: a row of [llength $row] for [llength $i2] index_2 points" }
    return [num [lindex $row $b] "$what value"]
}

proc ::ixthal::dsw::grid_pos {idx x what} {
    set k 0
    foreach v $idx {
        if {abs($v - $x) <= 1e-9 * max(abs($x), 1e-12)} { return $k }
        incr k
    }
    error "datasheet: $what: the table point $x is not on the index ([join $idx {, }])"
}

# One cell's figures: area, leakage (cell and per state), inputs with rise/fall capacitance, the
# output pin with its function or statetable, and per related input pin the four timing tables and
# the two internal_power tables at each table point.
proc ::ixthal::dsw::cell_data {path cell points} {
    set text [slurp $path]
    set body [lib_parse [cell_text $text $cell $path] "$path cell $cell"]
    set cg [one $body g cell "$path cell $cell"]
    set cb [lindex $cg 3]
    set w "$path cell $cell"
    set d [dict create area [num [val $cb area $w] "$w area"] \
               leak [num [val $cb cell_leakage_power $w] "$w cell_leakage_power"] states {} \
               inputs {} caps {} output {} function {} statetable {} arcs {} \
               temp [lib_nom $text nom_temperature $path] vdd [lib_nom $text nom_voltage $path]]
    foreach lp [sel $cb g leakage_power] {
        dict lappend d states [num [val [lindex $lp 3] value "$w leakage_power"] "$w leakage_power"]
    }
    if {![llength [dict get $d states]]} { error "datasheet: $w has no leakage_power state" }
    set outs {}
    foreach p [sel $cb g pin] {
        set pn [string trim [lindex $p 2] \"]
        set pb [lindex $p 3]
        set dir [val $pb direction "$w pin $pn"]
        if {$dir eq "input"} {
            dict lappend d inputs $pn
            dict set d caps $pn [list [num [val $pb rise_capacitance "$w pin $pn"] "$w $pn rise_capacitance"] \
                                     [num [val $pb fall_capacitance "$w pin $pn"] "$w $pn fall_capacitance"]]
        } elseif {$dir eq "output"} {
            lappend outs [list $pn $pb]
        }
    }
    if {[llength $outs] != 1} { error "datasheet: $w has [llength $outs] output pins, the page needs one" }
    lassign [lindex $outs 0] out ob
    dict set d output $out
    if {[llength [sel $ob a function]]} {
        dict set d function [list function [val $ob function "$w pin $out"]]
    } else {
        dict set d function [list state_function [val $ob state_function "$w pin $out"]]
        set st [one $cb g statetable "$w"]
        set args [lmap x [split [lindex $st 2] ,] {string trim [string trim $x] \"}]
        set rows [lmap r [split [val [lindex $st 3] table "$w statetable"] ,] {string trim $r}]
        dict set d statetable [list [lindex $args 0] [lindex $args 1] $rows]
    }
    foreach tg [sel $ob g timing] {
        set rel [string trim [val [lindex $tg 3] related_pin "$w timing"]]
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            set g [one [lindex $tg 3] g $kind "$w $rel->$out"]
            foreach pt $points {
                dict set d arcs $rel $kind [dict get $pt name] [table_at $g [dict get $pt slew_ns] [dict get $pt load_pf] "$w $rel->$out $kind"]
            }
        }
    }
    foreach ip [sel $ob g internal_power] {
        if {![llength [sel [lindex $ip 3] a related_pin]]} continue
        set rel [string trim [val [lindex $ip 3] related_pin "$w internal_power"]]
        foreach kind {rise_power fall_power} {
            set g [one [lindex $ip 3] g $kind "$w $rel->$out internal_power"]
            foreach pt $points {
                dict set d arcs $rel $kind [dict get $pt name] [table_at $g [dict get $pt slew_ns] [dict get $pt load_pf] "$w $rel->$out $kind"]
            }
        }
    }
    foreach pn [dict get $d inputs] {
        foreach kind [figure_kinds] {
            if {![dict exists $d arcs $pn $kind]} { error "datasheet: $w has no $kind from input $pn to $out" }
        }
    }
    return $d
}

proc ::ixthal::dsw::figure_kinds {} {
    return {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}
}

# ---- functions: truth vectors, sense, the kit cell -----------------------------------------------
# The truth vector of a Liberty function over inputs (first input the most significant bit).
proc ::ixthal::dsw::func_vector {fn inputs} {
    set toks [regexp -all -inline {[A-Za-z_][\w]*|[!*&+|^()]|\S} $fn]
    set e {}
    set prev op
    foreach t $toks {
        if {[regexp {^[A-Za-z_]} $t]} {
            if {$t ni $inputs} { error "datasheet: function '$fn' names $t, not an input" }
            set kind operand; set s "\$v($t)"
        } else {
            switch -- $t {
                ! { set kind unary; set s "!" }
                * - & { set kind op; set s "&&" }
                + - | { set kind op; set s "||" }
                ^ { set kind op; set s "^" }
                ( { set kind open; set s "(" }
                ) { set kind close; set s ")" }
                default { error "datasheet: function '$fn': cannot read '$t'" }
            }
        }
        # Liberty's implicit AND: two operands side by side
        if {$prev in {operand close} && $kind in {operand unary open}} { append e " && " }
        append e " " $s
        set prev $kind
    }
    set n [llength $inputs]
    set vec {}
    for {set code 0} {$code < (1 << $n)} {incr code} {
        set k 0
        foreach p $inputs { set v($p) [expr {($code >> ($n - 1 - $k)) & 1}]; incr k }
        if {[catch {expr $e} r]} { error "datasheet: function '$fn' cannot be evaluated: $r" }
        lappend vec [expr {$r ? 1 : 0}]
    }
    return $vec
}

# The set vector of a statetable (1 where the next state is H), over its input columns in order.
proc ::ixthal::dsw::statetable_vector {st inputs} {
    lassign $st ins state rows
    if {$ins ne [join $inputs { }]} { error "datasheet: statetable inputs '$ins' are not the input pins '$inputs'" }
    set n [llength $inputs]
    set vec [lrepeat [expr {1 << $n}] {}]
    foreach r $rows {
        set parts [lmap x [split $r :] {string trim $x}]
        if {[llength $parts] != 3} { error "datasheet: statetable row '$r' is not 'inputs : state : next'" }
        set lv [split [lindex $parts 0]]
        set lv [lsearch -all -inline -not -exact $lv {}]
        if {[llength $lv] != $n} { error "datasheet: statetable row '$r' has [llength $lv] input levels for $n inputs" }
        set codes {0}
        foreach x $lv {
            switch -- $x {
                L { set codes [lmap c $codes {expr {2 * $c}}] }
                H { set codes [lmap c $codes {expr {2 * $c + 1}}] }
                - { set codes [concat {*}[lmap c $codes {list [expr {2 * $c}] [expr {2 * $c + 1}]}]] }
                default { error "datasheet: statetable row '$r': level '$x'" }
            }
        }
        set nx [lindex $parts 2]
        if {$nx ni {L H N -}} { error "datasheet: statetable row '$r': next state '$nx'" }
        foreach c $codes {
            if {[lindex $vec $c] ne {}} { error "datasheet: statetable rows overlap at input vector $c" }
            lset vec $c [expr {$nx eq "H"}]
        }
    }
    if {{} in $vec} { error "datasheet: the statetable leaves an input vector out" }
    return $vec
}

# positive, negative or binate: the sense of every input of a truth vector.
proc ::ixthal::dsw::sense {vec n} {
    set pos 1; set neg 1
    for {set code 0} {$code < (1 << $n)} {incr code} {
        for {set k 0} {$k < $n} {incr k} {
            set bit [expr {1 << ($n - 1 - $k)}]
            if {$code & $bit} continue
            set lo [lindex $vec $code]; set hi [lindex $vec [expr {$code | $bit}]]
            if {$hi < $lo} { set pos 0 }
            if {$hi > $lo} { set neg 0 }
        }
    }
    if {$pos && !$neg} { return positive }
    if {$neg && !$pos} { return negative }
    return binate
}

# Function summary of a cell's data: {text vector sense}
proc ::ixthal::dsw::func_summary {d} {
    set ins [dict get $d inputs]
    lassign [dict get $d function] kind fn
    if {$kind eq "function"} {
        set vec [func_vector $fn $ins]
        set text "[dict get $d output] = $fn"
    } else {
        set vec [statetable_vector [dict get $d statetable] $ins]
        set text "statetable, next state H"
    }
    return [list $text $vec [sense $vec [llength $ins]]]
}

proc ::ixthal::dsw::ones {vec} { return [llength [lsearch -all -exact $vec 1]] }

# The kit cell: the listed one with the cell's function (a function cell, same inputs, same truth
# vector), else the nearest share of high outputs among those of the same sense, the first on a tie.
# Returns {kitcell exact rows}; rows: {name text sense ones total share} for the cell, then each listed kit cell.
proc ::ixthal::dsw::choose_kit {cell d kits} {
    lassign [func_summary $d] text vec sn
    set n [llength [dict get $d inputs]]
    set rows [list [list $cell $text $sn [ones $vec] [llength $vec] [expr {double([ones $vec]) / [llength $vec]}]]]
    set best {}; set bestd {}; set exact {}
    foreach {kname kd} $kits {
        lassign [func_summary $kd] ktext kvec ksn
        set share [expr {double([ones $kvec]) / [llength $kvec]}]
        lappend rows [list $kname $ktext $ksn [ones $kvec] [llength $kvec] $share]
        if {[lindex [dict get $d function] 0] eq "function" && [llength [dict get $kd inputs]] == $n && $kvec eq $vec && $exact eq {}} {
            set exact $kname
        }
        if {$ksn ne $sn} continue
        set dist [expr {abs($share - [lindex $rows 0 5])}]
        if {$best eq {} || $dist < $bestd - 1e-12} { set best $kname; set bestd $dist }
    }
    if {$exact ne {}} { return [list $exact 1 $rows] }
    if {$best eq {}} { error "datasheet: no listed kit cell has the sense ($sn) of $cell" }
    return [list $best 0 $rows]
}

# ---- the page --------------------------------------------------------------------------------------
proc ::ixthal::dsw::f {fmt x} { return [format $fmt $x] }

# min–max over the input arcs of one figure at one point (one value when there is one arc).
proc ::ixthal::dsw::span {d kind pt} {
    set v [lmap p [dict get $d inputs] {dict get $d arcs $p $kind $pt}]
    return [list [tcl::mathfunc::min {*}$v] [tcl::mathfunc::max {*}$v]]
}

proc ::ixthal::dsw::span_text {lo hi fmt} {
    set a [format $fmt $lo]; set b [format $fmt $hi]
    if {$lo == $hi} { return $a }
    return "$a–$b"
}

proc ::ixthal::dsw::md_escape {s} { return [string map {| \\|} $s] }

proc ::ixthal::dsw::page {cell ours kits kitname exact choice pairs points listed ourfiles kitfiles kitrel} {
    set d0 [dict get $ours [lindex $pairs 0]]
    set k0 [dict get $kits [lindex $pairs 1]]
    set out [dict get $d0 output]
    set kout [dict get $k0 output]
    set L {}
    lappend L "# $cell datasheet" ""
    lappend L "Regenerated by make (views/datasheet.tcl) from [join [lmap x $ourfiles {string cat lib/ $x}] {, }] and the kit's [join $kitfiles {, }] (\$PDK_ROOT/$kitrel); do not edit." ""
    # function
    lappend L "## Function" ""
    lappend L "Inputs [join [dict get $d0 inputs] {, }]; output $out. As in the Liberty at every corner:" ""
    lassign [dict get $d0 function] kind fn
    if {$kind eq "function"} {
        lappend L "    $out function : \"$fn\""
    } else {
        lassign [dict get $d0 statetable] ins state rows
        lappend L "    $out state_function : \"$fn\""
        lappend L "    statetable (\"$ins\", \"$state\")"
        foreach r $rows { lappend L "      $r" }
    }
    lappend L ""
    # layout
    lappend L "## Layout" ""
    lappend L "!\[$cell layout\](../../build/$cell/$cell.png)" ""
    lappend L "Build output, not committed: \`make\` renders build/$cell/$cell.gds with KLayout in batch (views/datasheet_png.py, the kit's layer colours) into build/$cell/$cell.png, the cell's bounding box." ""
    # kit cell
    lappend L "## Kit cell: $kitname" ""
    if {$exact} {
        lappend L "$kitname has the function of $cell (same inputs in pin order, same truth table)." ""
    } else {
        lappend L "No listed kit cell has the function of $cell; the nearest is $kitname. Rule: of the kit cells of spec/numbers.json datasheet.kit_cells with the sense of the cell (positive or negative unate in every input; for a statetable its set condition, next state H), the one whose output is high on the nearest share of its input vectors (an AND of n inputs: 1 of 2^n, an OR: 2^n-1 of 2^n); on a tie the first listed." ""
    }
    lappend L "| cell | function (Liberty) | sense | high on | share |" "|---|---|---|---|---|"
    foreach r $choice {
        lassign $r nm text sn o tot share
        lappend L "| $nm | [md_escape $text] | $sn | $o of $tot | [format %.3f $share] |"
    }
    lappend L ""
    # figures
    lappend L "## Figures" ""
    set ptxt {}
    foreach pt $points { lappend ptxt "[dict get $pt name] slew [dict get $pt slew_ns] ns, load [dict get $pt load_pf] pF" }
    lappend L "Table points (spec/numbers.json datasheet.points): [join $ptxt {; }]." ""
    set ctxt {}
    set warm {}
    foreach {c kc} $pairs {
        set dc [dict get $ours $c]; set kc_ [dict get $kits $kc]
        lappend ctxt "$c [g [dict get $dc vdd]] V [g [dict get $dc temp]] C with $kc [g [dict get $kc_ vdd]] V [g [dict get $kc_ temp]] C"
        if {[dict get $dc temp] != [dict get $kc_ temp]} { lappend warm "the kit's $kc is at [g [dict get $kc_ temp]] C where our $c is at [g [dict get $dc temp]] C" }
    }
    set cl "Corners side by side (nom_temperature and nom_voltage of each Liberty): [join $ctxt {; }]."
    if {[llength $warm]} { append cl " Not the same temperature: [join $warm {; }]." }
    lappend L $cl ""
    lappend L "Each entry is the least–greatest over the cell's input arcs ($cell: [join [dict get $d0 inputs] {, }] to $out; $kitname: [join [dict get $k0 inputs] {, }] to $kout); ratio: $cell's greatest over $kitname's greatest. Delay (cell_rise, cell_fall) and transition in ps; internal power (rise_power, fall_power, energy per output edge as both Liberty files write it) in fJ; area in um², leakage in pW, capacitance in fF." ""
    set hdr "| corner | figure |"
    set sep "|---|---|"
    foreach pt $points { set pn [dict get $pt name]; append hdr " $pn $cell | $pn kit | $pn ratio |"; append sep "---|---|---|" }
    lappend L $hdr $sep
    foreach {c kc} $pairs {
        set dc [dict get $ours $c]; set kd [dict get $kits $kc]
        foreach kind [figure_kinds] {
            set scale 1e3
            set fmt [expr {[string match *power $kind] ? "%.2f" : "%.1f"}]
            set unit [expr {[string match *power $kind] ? "fJ" : "ps"}]
            set row "| $c / $kc | $kind $unit |"
            foreach pt $points {
                set pn [dict get $pt name]
                lassign [span $dc $kind $pn] lo hi
                lassign [span $kd $kind $pn] klo khi
                if {$khi == 0} { error "datasheet: $kitname $kind at $pn is 0: no ratio" }
                append row " [span_text [expr {$lo * $scale}] [expr {$hi * $scale}] $fmt] | [span_text [expr {$klo * $scale}] [expr {$khi * $scale}] $fmt] | [format %.2f [expr {$hi / $khi}]] |"
            }
            lappend L $row
        }
    }
    lappend L ""
    lappend L "| figure | corner | $cell | $kitname | ratio |" "|---|---|---|---|---|"
    set areas [lsort -unique -real [lmap {c kc} $pairs {dict get $ours $c area}]]
    set kareas [lsort -unique -real [lmap {c kc} $pairs {dict get $kits $kc area}]]
    if {[llength $areas] != 1 || [llength $kareas] != 1} { error "datasheet: the area differs between corners ($areas; $kareas)" }
    lappend L "| area um² | all | [format %.3f $areas] | [format %.3f $kareas] | [format %.2f [expr {$areas / $kareas}]] |"
    foreach {c kc} $pairs {
        set dc [dict get $ours $c]; set kd [dict get $kits $kc]
        set s [dict get $dc states]; set ks [dict get $kd states]
        lappend L "| leakage pW, cell (states least–greatest) | $c / $kc | [format %.1f [dict get $dc leak]] ([span_text [tcl::mathfunc::min {*}$s] [tcl::mathfunc::max {*}$s] %.1f]) | [format %.1f [dict get $kd leak]] ([span_text [tcl::mathfunc::min {*}$ks] [tcl::mathfunc::max {*}$ks] %.1f]) | [format %.2f [expr {[dict get $dc leak] / [dict get $kd leak]}]] |"
    }
    lappend L ""
    set hdr "| corner |"
    set sep "|---|"
    foreach p [dict get $d0 inputs] { append hdr " $p rise / fall fF |"; append sep "---|" }
    append hdr " $kitname [join [dict get $k0 inputs] {, }] rise / fall fF |"
    append sep "---|"
    lappend L $hdr $sep
    foreach {c kc} $pairs {
        set dc [dict get $ours $c]; set kd [dict get $kits $kc]
        set row "| $c / $kc |"
        foreach p [dict get $dc inputs] {
            lassign [dict get $dc caps $p] r fl
            append row " [format %.2f [expr {$r * 1e3}]] / [format %.2f [expr {$fl * 1e3}]] |"
        }
        set kr [lmap p [dict get $kd inputs] {expr {[lindex [dict get $kd caps $p] 0] * 1e3}}]
        set kf [lmap p [dict get $kd inputs] {expr {[lindex [dict get $kd caps $p] 1] * 1e3}}]
        append row " [span_text [tcl::mathfunc::min {*}$kr] [tcl::mathfunc::max {*}$kr] %.2f] / [span_text [tcl::mathfunc::min {*}$kf] [tcl::mathfunc::max {*}$kf] %.2f] |"
        lappend L $row
    }
    return "[join $L \n]\n"
}

proc ::ixthal::dsw::g {x} { return [format %g $x] }

# The corner pairs {ours kit ...}: each corner of numbers.json corners with the anchor corner of the
# same models.
proc ::ixthal::dsw::corner_pairs {numbers} {
    set pairs {}
    dict for {c e} [dict get $numbers corners] {
        set found {}
        dict for {kc ke} [dict get $numbers anchor corners] {
            if {[dict get $ke models] eq [dict get $e models]} { lappend found $kc }
        }
        if {[llength $found] != 1} { error "datasheet: corner $c ([dict get $e models]) pairs with [llength $found] kit corners of anchor.corners" }
        lappend pairs $c [lindex $found 0]
    }
    return $pairs
}

proc ::ixthal::dsw::points {ds} {
    set pts {}
    set k 1
    foreach p [dict get $ds points] {
        lappend pts [dict create name P$k slew_ns [dict get $p slew_ns] load_pf [dict get $p load_pf]]
        incr k
    }
    if {[llength $pts] != 3} { error "datasheet: spec/numbers.json datasheet.points has [llength $pts] points, the page states three" }
    return $pts
}

# Everything the page needs, read from the files; returns the page text.
proc ::ixthal::dsw::make_page {cell libdir} {
    variable root
    set numbers [::json::json2dict [slurp [file join $root spec numbers.json]]]
    if {![dict exists $numbers datasheet]} { error "datasheet: spec/numbers.json has no datasheet section" }
    set ds [dict get $numbers datasheet]
    if {![info exists ::env(PDK_ROOT)]} { error "datasheet: PDK_ROOT is not set (the kit's Liberty is read under it)" }
    set kitrel [file join [dict get $numbers pdk] [dict get $ds kit_lib]]
    set kitdir [file join $::env(PDK_ROOT) $kitrel]
    set pts [points $ds]
    set pairs [corner_pairs $numbers]
    set ours {}; set kits {}; set ourfiles {}; set kitfiles {}
    foreach {c kc} $pairs {
        set lf [dict get $numbers corners $c lib].lib
        lappend ourfiles $lf
        dict set ours $c [cell_data [file join $libdir $lf] $cell $pts]
        lappend kitfiles [dict get $numbers anchor corners $kc lib]
    }
    # the kit cell from the first corner pair's kit Liberty
    set kfirst [file join $kitdir [lindex $kitfiles 0]]
    set cands {}
    foreach k [dict get $ds kit_cells] { lappend cands $k [cell_data $kfirst $k $pts] }
    lassign [choose_kit $cell [dict get $ours [lindex $pairs 0]] $cands] kitname exact choice
    foreach {c kc} $pairs kf $kitfiles {
        dict set kits $kc [cell_data [file join $kitdir $kf] $kitname $pts]
    }
    return [page $cell $ours $kits $kitname $exact $choice $pairs $pts [dict get $ds kit_cells] $ourfiles $kitfiles $kitrel]
}

proc ::ixthal::dsw::main {argv} {
    variable root
    set cell {}; set lib [file join $root lib]; set out {}
    foreach {k v} $argv {
        switch -- $k {
            -cell { set cell $v }
            -lib { set lib $v }
            -out { set out $v }
            default { error "datasheet: unknown option $k (usage: -cell CELL -lib DIR -out FILE)" }
        }
    }
    if {$cell eq {} || $out eq {}} { error "datasheet: usage: -cell CELL -lib DIR -out FILE" }
    set text [make_page $cell $lib]
    file mkdir [file dirname $out]
    set tmp $out.tmp[pid]
    set f [open $tmp w]; fconfigure $f -encoding utf-8; puts -nonewline $f $text; close $f
    file rename -force $tmp $out
    puts "datasheet: wrote $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::ixthal::dsw::main $argv} err]} {
        puts stderr $err
        exit 1
    }
}
