# Ixthal datasheet check (gate `datasheet`, S6.DATASHEET): one committed page against the files it
# says it comes from.
#
#   tclsh signoff/datasheet_check.tcl -cell CELL -page PAGE -lib DIR -regenlib DIR -png PNG -gds GDS -out DIR
#
#   -page      the committed page (make passes build/committed/cells/<CELL>/<CELL>.datasheet.md, the page
#              as it was before the run regenerated it: make snapshot)
#   -lib       the Liberty files the committed page came from (build/committed/lib)
#   -regenlib  the Liberty files of this run (lib/): views/datasheet.tcl writes the page again from them
#              and the committed page must equal it (the page is current)
#   -png -gds  the picture the page links and the cell's GDS
#
# Every line of the page must be one this check reads; a line it cannot parse fails. Each figure
# (function, statetable, kit choice, area, leakage, pin capacitance, delay, transition, power and the
# ratios) is recomputed from the Liberty with signoff/liberty_read.tcl (not the writer's reader) and
# must equal the printed one within the page's printed rounding (half a unit of the last printed
# digit); the kit's figures come from the kit's Liberty under $PDK_ROOT. A range least–greatest is
# compared end by end. The picture must be a PNG (signature, chunk CRCs, IHDR, IDAT, IEND; 8-bit RGB or
# RGBA), whose width over height is the GDS top cell's within datasheet.png_ratio_rel_max, with at
# least datasheet.png_drawn_frac_min of its pixels other than its most common colour and at least
# datasheet.png_colours_min colours. Prints GATE datasheet <CELL> PASS|FAIL; every comparison goes to
# <out>/report.txt.
package require json

namespace eval ::ixthal::dscheck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $::ixthal::dscheck::root signoff liberty_read.tcl]

proc ::ixthal::dscheck::rd {path} {
    if {![file exists $path]} { error "missing $path" }
    set f [open $path r]; fconfigure $f -encoding utf-8; set t [read $f]; close $f
    return $t
}

proc ::ixthal::dscheck::numbers {} {
    variable root
    return [::json::json2dict [rd [file join $root spec numbers.json]]]
}

# ---- the Liberty side: the figures of one cell at one corner -------------------------------------------
# dict: area leak states(list) inputs(list) output caps{pin {rise fall}} fn {function|state_function text}
#       st {ins state rows} arcs{pin {kind {point value}}} temp vdd
proc ::ixthal::dscheck::figures {cellgrp libbody points what} {
    set L ::ixthal::liberty
    set body [lindex $cellgrp 3]
    set d [dict create area [${L}::number [${L}::attr $body area $what] "$what area"] \
               leak [${L}::number [${L}::attr $body cell_leakage_power $what] "$what leakage"] states {} inputs {} caps {} \
               temp [${L}::number [${L}::attr $libbody nom_temperature $what] "$what nom_temperature"] \
               vdd [${L}::number [${L}::attr $libbody nom_voltage $what] "$what nom_voltage"] st {} arcs {}]
    foreach lp [${L}::find_all $body group leakage_power] {
        dict lappend d states [${L}::number [${L}::attr [lindex $lp 3] value $what] "$what leakage_power"]
    }
    set outs {}
    foreach p [${L}::find_all $body group pin] {
        set pn [lindex $p 2 0]
        set pb [lindex $p 3]
        switch -- [string trim [${L}::attr $pb direction "$what $pn"]] {
            input {
                dict lappend d inputs $pn
                dict set d caps $pn [list [${L}::number [${L}::attr $pb rise_capacitance "$what $pn"] "$what $pn"] \
                                         [${L}::number [${L}::attr $pb fall_capacitance "$what $pn"] "$what $pn"]]
            }
            output { lappend outs $p }
        }
    }
    if {[llength $outs] != 1} { error "$what has [llength $outs] output pins" }
    set op [lindex $outs 0]
    set out [lindex $op 2 0]
    dict set d output $out
    set ob [lindex $op 3]
    if {[llength [${L}::find_all $ob attr function]]} {
        dict set d fn [list function [${L}::attr $ob function $what]]
    } else {
        dict set d fn [list state_function [${L}::attr $ob state_function $what]]
        set st [${L}::find_one $body group statetable $what]
        set rows [lmap r [split [${L}::attr [lindex $st 3] table $what] ,] {regsub -all {\s+} [string trim $r] { }}]
        dict set d st [list [string trim [lindex $st 2 0]] [string trim [lindex $st 2 1]] $rows]
    }
    foreach in [dict get $d inputs] {
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            set tab [${L}::arc_table $cellgrp $out $in $kind]
            foreach {pn slew load} $points {
                on_grid $tab $slew $load "$what $in->$out $kind"
                dict set d arcs $in $kind $pn [${L}::interp $tab $slew $load]
            }
        }
        set found 0
        foreach ip [${L}::find_all $ob group internal_power] {
            set ib [lindex $ip 3]
            if {![llength [${L}::find_all $ib attr related_pin]] || [string trim [${L}::attr $ib related_pin $what]] ne $in} continue
            incr found
            foreach kind {rise_power fall_power} {
                set tab [${L}::table [${L}::find_one $ib group $kind $what] "$what $in->$out $kind"]
                foreach {pn slew load} $points {
                    on_grid $tab $slew $load "$what $in->$out $kind"
                    dict set d arcs $in $kind $pn [${L}::interp $tab $slew $load]
                }
            }
        }
        if {$found != 1} { error "$what: $found internal_power groups related to $in on $out" }
    }
    return $d
}

proc ::ixthal::dscheck::on_grid {tab slew load what} {
    foreach {x idx} [list $slew [dict get $tab index_1] $load [dict get $tab index_2]] {
        set hit 0
        foreach v $idx { if {abs($v - $x) <= 1e-9} { set hit 1 } }
        if {!$hit} { error "$what: the page's table point $x is not on the table index ([join $idx {, }])" }
    }
}

# The truth vector of a function text (first input the most significant bit): operators ! * & + | ^ ( ).
proc ::ixthal::dscheck::truth {fn inputs} {
    if {[regexp {[^A-Za-z0-9_!*&+|^()\s]} $fn bad]} { error "function '$fn': cannot evaluate '$bad'" }
    set n [llength $inputs]
    set out {}
    for {set code 0} {$code < (1 << $n)} {incr code} {
        set e [string map {* && & && + || | ||} $fn]
        set k 0
        foreach p $inputs {
            set e [regsub -all "\\m${p}\\M" $e [expr {($code >> ($n - 1 - $k)) & 1}]]
            incr k
        }
        if {[regexp {[A-Za-z_]} $e]} { error "function '$fn' names a pin that is not an input of [join $inputs {, }]" }
        if {[catch {expr $e} v]} { error "function '$fn' cannot be evaluated: $v" }
        lappend out [expr {$v ? 1 : 0}]
    }
    return $out
}

# The set vector of statetable rows (next state H), each row "levels : state : next".
proc ::ixthal::dscheck::set_vector {rows n} {
    set vec [lrepeat [expr {1 << $n}] x]
    foreach r $rows {
        if {![regexp {^([LH -]+) : (\S+) : (\S+)$} $r -> lv st nx]} { error "statetable row '$r' cannot be read" }
        set cs {{}}
        foreach x $lv {
            set cs [concat {*}[lmap c $cs {
                switch -- $x { L { list "${c}0" } H { list "${c}1" } - { list "${c}0" "${c}1" } }
            }]]
        }
        foreach c $cs {
            if {[string length $c] != $n} { error "statetable row '$r' has not $n levels" }
            lset vec [expr "0b$c"] [expr {$nx eq "H" ? 1 : 0}]
        }
    }
    if {"x" in $vec} { error "statetable rows leave an input vector out" }
    return $vec
}

proc ::ixthal::dscheck::sense_of {vec n} {
    set up 0; set down 0
    for {set c 0} {$c < (1 << $n)} {incr c} {
        for {set k 0} {$k < $n} {incr k} {
            set b [expr {1 << $k}]
            if {$c & $b} continue
            set d [expr {[lindex $vec [expr {$c | $b}]] - [lindex $vec $c]}]
            if {$d > 0} { set up 1 }
            if {$d < 0} { set down 1 }
        }
    }
    if {$up && !$down} { return positive }
    if {$down && !$up} { return negative }
    return binate
}

# ---- comparing printed numbers ---------------------------------------------------------------------------
# A printed number matches a value when they differ by at most half a unit of its last printed digit.
proc ::ixthal::dscheck::near {printed value} {
    if {![regexp {^-?[0-9]+(\.([0-9]+))?$} $printed -> - dec]} { return 0 }
    set half [expr {0.5 * 10.0 ** (-[string length $dec])}]
    return [expr {abs($printed - $value) <= $half * (1 + 1e-6) + 1e-12}]
}

# "a–b" against least and greatest (one printed value: both must round to it).
proc ::ixthal::dscheck::range_ok {text lo hi} {
    if {[regexp {^(-?[0-9.]+)–(-?[0-9.]+)$} $text -> a b]} { return [expr {[near $a $lo] && [near $b $hi]}] }
    if {[regexp {^-?[0-9.]+$} $text]} { return [expr {[near $text $lo] && [near $text $hi]}] }
    return 0
}

proc ::ixthal::dscheck::minmax {l} { return [list [tcl::mathfunc::min {*}$l] [tcl::mathfunc::max {*}$l]] }

# Split a Markdown table row on the pipes that are not escaped.
proc ::ixthal::dscheck::cells {line} {
    set t [string map {\\| \x01} $line]
    set parts [lrange [split $t |] 1 end-1]
    return [lmap p $parts {string map {\x01 |} [string trim $p]}]
}

# ---- the page ----------------------------------------------------------------------------------------------
# Returns the list of problems (empty: the page matches the Liberty files and the kit's).
proc ::ixthal::dscheck::check_page {cell text libdir {logVar {}}} {
    if {$logVar ne {}} { upvar $logVar log } else { set log {} }
    set n [numbers]
    set ds [dict get $n datasheet]
    set bad {}
    # the files: our corners, the kit's corner of the same models
    set pairs {}
    dict for {c e} [dict get $n corners] {
        dict for {kc ke} [dict get $n anchor corners] { if {[dict get $ke models] eq [dict get $e models]} { lappend pairs $c $kc } }
    }
    if {![info exists ::env(PDK_ROOT)]} { return [list "PDK_ROOT is not set: the kit's Liberty cannot be read"] }
    set kitrel [file join [dict get $n pdk] [dict get $ds kit_lib]]
    set pts {}
    set k 1
    foreach p [dict get $ds points] { lappend pts P$k [dict get $p slew_ns] [dict get $p load_pf]; incr k }
    set ours {}; set libtrees {}
    foreach {c kc} $pairs {
        set path [file join $libdir [dict get $n corners $c lib].lib]
        if {[catch {
            set tree [::ixthal::liberty::read_file $path]
            set lib [::ixthal::liberty::find_one $tree group library $path]
            set cg {}
            foreach g [::ixthal::liberty::find_all [lindex $lib 3] group cell] { if {[lindex $g 2 0] eq $cell} { set cg $g } }
            if {$cg eq {}} { error "$path has no cell $cell" }
            dict set ours $c [figures $cg [lindex $lib 3] $pts "$path $cell"]
        } err]} { return [list "Liberty: $err"] }
    }
    # the page's lines
    set lines [split [string trimright $text \n] \n]
    set seen {}
    set kitname {}; set choice {}; set strows {}; set figrows {}; set leak {}; set caprows {}
    set capcols {}; set exactline {}; set nearest {}; set ln 0
    foreach line $lines {
        incr ln
        set ok 1
        if {$line eq ""} {
        } elseif {[regexp {^# (\S+) datasheet$} $line -> c]} {
            dict set seen title 1
            if {$c ne $cell} { lappend bad "line $ln: the page is of $c, not $cell" }
        } elseif {[regexp {^Regenerated by make \(views/datasheet\.tcl\) from (.*) and the kit's (.*) \(\$PDK_ROOT/(\S+)\); do not edit\.$} $line -> of kf kdir]} {
            dict set seen source 1
            set wo [join [lmap {c kc} $pairs {string cat lib/ [dict get $n corners $c lib] .lib}] {, }]
            set wk [join [lmap {c kc} $pairs {dict get $n anchor corners $kc lib}] {, }]
            if {$of ne $wo || $kf ne $wk || $kdir ne $kitrel} { lappend bad "line $ln: the page names the files '$of', '$kf' in $kdir; the check reads $wo and $wk in $kitrel" }
        } elseif {[regexp {^## (Function|Layout|Figures)$} $line -> s]} {
            dict set seen $s 1
        } elseif {[regexp {^## Kit cell: (\S+)$} $line -> kitname]} {
        } elseif {[regexp {^Inputs (.*); output (\S+)\. As in the Liberty at every corner:$} $line -> ins out]} {
            dict set seen inputs 1
            foreach {c kc} $pairs {
                set d [dict get $ours $c]
                if {$ins ne [join [dict get $d inputs] {, }] || $out ne [dict get $d output]} {
                    lappend bad "line $ln: inputs '$ins' output $out; the $c Liberty: [join [dict get $d inputs] {, }], [dict get $d output]"
                }
            }
        } elseif {[regexp {^    (\S+) (function|state_function) : "(.*)"$} $line -> out kind fn]} {
            dict set seen fn 1
            foreach {c kc} $pairs {
                if {[list $kind $fn] ne [dict get $ours $c fn] || $out ne [dict get $ours $c output]} {
                    lappend bad "line $ln: $out $kind \"$fn\"; the $c Liberty has [dict get $ours $c output] [dict get $ours $c fn]"
                }
            }
        } elseif {[regexp {^    statetable \("(.*)", "(.*)"\)$} $line -> ins st]} {
            dict set seen st [list $ins $st]
        } elseif {[regexp {^      (\S.*)$} $line -> r]} {
            lappend strows [regsub -all {\s+} [string trim $r] { }]
        } elseif {[regexp {^!\[(\S+) layout\]\(\.\./\.\./build/(\S+)/(\S+)\.png\)$} $line -> a b c]} {
            dict set seen picture 1
            if {$a ne $cell || $b ne $cell || $c ne $cell} { lappend bad "line $ln: the picture link is not build/$cell/$cell.png" }
        } elseif {[regexp {^Build output, not committed: `make` renders build/(\S+)/(\S+)\.gds with KLayout in batch \(views/datasheet_png\.py, the kit's layer colours\) into build/(\S+)/(\S+)\.png, the cell's bounding box\.$} $line -> a b c d]} {
            if {"$a$b$c$d" ne "$cell$cell$cell$cell"} { lappend bad "line $ln: the picture note names another cell" }
        } elseif {[regexp {^No listed kit cell has the function of (\S+); the nearest is (\S+)\. Rule: of the kit cells of spec/numbers\.json datasheet\.kit_cells with the sense of the cell .*; on a tie the first listed\.$} $line -> a b]} {
            set nearest [list $a $b]
        } elseif {[regexp {^(\S+) has the function of (\S+) \(same inputs in pin order, same truth table\)\.$} $line -> a b]} {
            set exactline [list $a $b]
        } elseif {$line eq "| cell | function (Liberty) | sense | high on | share |" || [regexp {^\|(---\|)+$} $line]} {
        } elseif {[regexp {^\| (\S+) \| (.*) \| (positive|negative|binate) \| ([0-9]+) of ([0-9]+) \| ([0-9.]+) \|$} $line -> nm ft sn o tot sh]} {
            lappend choice [list $ln $nm [string map {\\| |} $ft] $sn $o $tot $sh]
        } elseif {[regexp {^Table points \(spec/numbers\.json datasheet\.points\): (.*)\.$} $line -> t]} {
            set want [join [lmap {p s l} $pts {format "%s slew %s ns, load %s pF" $p $s $l}] {; }]
            dict set seen points 1
            if {$t ne $want} { lappend bad "line $ln: table points '$t', spec/numbers.json: '$want'" }
        } elseif {[regexp {^Corners side by side \(nom_temperature and nom_voltage of each Liberty\): ([^.]*(?:\.[0-9][^.]*)*)\.( Not the same temperature: (.*)\.)?$} $line -> t - warm]} {
            dict set seen corners 1
            lappend bad {*}[check_corners $ln $t $warm $pairs $ours $n]
        } elseif {[regexp {^Each entry is the least–greatest over the cell's input arcs \((\S+): (.*) to (\S+); (\S+): (.*) to (\S+)\); ratio: (\S+)'s greatest over (\S+)'s greatest\. .*$} $line -> a ai ao b bi bo c2 k2]} {
            dict set seen each [list $a $ai $ao $b $bi $bo $c2 $k2]
        } elseif {[regexp {^\| corner \| figure \|( P[0-9] \S+ \| P[0-9] kit \| P[0-9] ratio \|)+$} $line]} {
        } elseif {[regexp {^\| (\w+) / (\w+) \| (cell_rise|cell_fall|rise_transition|fall_transition) ps \|(.*)$} $line -> c kc kind rest]
                  || [regexp {^\| (\w+) / (\w+) \| (rise_power|fall_power) fJ \|(.*)$} $line -> c kc kind rest]} {
            lappend figrows [list $ln $c $kc $kind [cells "|$rest"]]
        } elseif {[regexp {^\| figure \| corner \| (\S+) \| (\S+) \| ratio \|$} $line -> a b]} {
            if {$a ne $cell || $b ne $kitname} { lappend bad "line $ln: the figure table names $a and $b" }
        } elseif {[regexp {^\| area um² \| all \| (\S+) \| (\S+) \| (\S+) \|$} $line -> a ka r]} {
            dict set seen area [list $ln $a $ka $r]
        } elseif {[regexp {^\| leakage pW, cell \(states least–greatest\) \| (\w+) / (\w+) \| (\S+) \((\S+)\) \| (\S+) \((\S+)\) \| (\S+) \|$} $line -> c kc a as ka kas r]} {
            lappend leak [list $ln $c $kc $a $as $ka $kas $r]
        } elseif {[regexp {^\| corner \|((?: \S+ rise / fall fF \|)+) (\S+) (.*) rise / fall fF \|$} $line -> ps kc kins]} {
            set capcols [list [regexp -all -inline {\S+} [regsub -all { rise / fall fF} [string map {| {}} $ps] {}]] $kc $kins]
        } elseif {[regexp {^\| (\w+) / (\w+) \|((?: \S+ / \S+ \|)+)$} $line -> c kc rest]} {
            lappend caprows [list $ln $c $kc [cells "|$rest"]]
        } else {
            set ok 0
        }
        if {!$ok} { lappend bad "line $ln cannot be parsed: '[string range $line 0 60]'" }
    }
    foreach s {title source Function Layout Figures inputs fn picture points corners each area} {
        if {![dict exists $seen $s]} { lappend bad "the page has no $s line" }
    }
    if {$kitname eq {}} { lappend bad "the page names no kit cell (## Kit cell: ...)"; return $bad }
    # the kit's figures, same corners
    set kits {}
    foreach {c kc} $pairs {
        set path [file join $::env(PDK_ROOT) $kitrel [dict get $n anchor corners $kc lib]]
        if {[catch {
            set kl [::ixthal::liberty::read_cells $path [list $kitname]]
            dict set kits $kc [figures [dict get $kl cells $kitname] [dict get $kl header] $pts "$path $kitname"]
        } err]} { lappend bad "kit Liberty: $err"; return $bad }
    }
    # statetable
    set d0 [dict get $ours [lindex $pairs 0]]
    foreach {c kc} $pairs {
        set st [dict get $ours $c st]
        if {$st eq {} && ([dict exists $seen st] || [llength $strows])} { lappend bad "the page prints a statetable; the $c Liberty has none" }
        if {$st ne {} && (![dict exists $seen st] || [list {*}[dict get $seen st] $strows] ne $st)} {
            lappend bad "the statetable on the page differs from the $c Liberty's ([lindex $st 0]; [join [lindex $st 2] {, }])"
        }
    }
    lappend bad {*}[check_choice $cell $kitname $choice $exactline $nearest $ours $pairs $ds $kitrel $n $pts]
    # the arcs sentence
    if {[dict exists $seen each]} {
        set want [list $cell [join [dict get $d0 inputs] {, }] [dict get $d0 output] $kitname \
                      [join [dict get $kits [lindex $pairs 1] inputs] {, }] [dict get $kits [lindex $pairs 1] output] $cell $kitname]
        if {[dict get $seen each] ne $want} { lappend bad "the arcs sentence names [dict get $seen each], the Liberty files $want" }
    }
    # figure rows: every corner pair and kind once
    set got {}
    foreach r $figrows {
        lassign $r ln c kc kind vals
        if {![dict exists $ours $c] || [dict get [dict create {*}$pairs] $c] ne $kc} { lappend bad "line $ln: corner $c / $kc is not a corner pair"; continue }
        if {[dict exists $got "$c $kind"]} { lappend bad "line $ln: a second $kind row at $c" }
        dict set got "$c $kind" 1
        if {[llength $vals] != [llength $pts]} { lappend bad "line $ln: [llength $vals] entries, expected [llength $pts]"; continue }
        set i 0
        foreach {pn slew load} $pts {
            lassign [lrange $vals $i [expr {$i + 2}]] ov kv rv
            incr i 3
            set o [minmax [lmap p [dict get $ours $c inputs] {expr {[dict get $ours $c arcs $p $kind $pn] * 1e3}}]]
            set kk [minmax [lmap p [dict get $kits $kc inputs] {expr {[dict get $kits $kc arcs $p $kind $pn] * 1e3}}]]
            set ratio [expr {[lindex $o 1] / [lindex $kk 1]}]
            lappend log "$c $kind $pn $cell [format %.4f [lindex $o 0]]..[format %.4f [lindex $o 1]] page $ov; $kitname [format %.4f [lindex $kk 0]]..[format %.4f [lindex $kk 1]] page $kv; ratio [format %.4f $ratio] page $rv"
            if {![range_ok $ov {*}$o]} { lappend bad "line $ln: $c $kind $pn: $cell '$ov', the Liberty [format %.4f [lindex $o 0]]–[format %.4f [lindex $o 1]]" }
            if {![range_ok $kv {*}$kk]} { lappend bad "line $ln: $kc $kind $pn: $kitname '$kv', the kit's Liberty [format %.4f [lindex $kk 0]]–[format %.4f [lindex $kk 1]]" }
            if {![near $rv $ratio]} { lappend bad "line $ln: $c $kind $pn: ratio '$rv', from the Liberty files [format %.4f $ratio]" }
        }
    }
    foreach {c kc} $pairs {
        foreach kind {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            if {![dict exists $got "$c $kind"]} { lappend bad "the page has no $kind row at $c / $kc" }
        }
    }
    # area
    if {[dict exists $seen area]} {
        lassign [dict get $seen area] ln a ka r
        foreach {c kc} $pairs {
            set oa [dict get $ours $c area]; set kaa [dict get $kits $kc area]
            if {![near $a $oa]} { lappend bad "line $ln: area '$a', the $c Liberty $oa" }
            if {![near $ka $kaa]} { lappend bad "line $ln: kit area '$ka', the $kc kit Liberty $kaa" }
            if {![near $r [expr {$oa / $kaa}]]} { lappend bad "line $ln: area ratio '$r', from the Liberty files [format %.4f [expr {$oa / $kaa}]]" }
        }
        lappend log "area $cell [dict get $d0 area] page $a; $kitname [dict get $kits [lindex $pairs 1] area] page $ka; ratio page $r"
    }
    # leakage
    set got {}
    foreach r $leak {
        lassign $r ln c kc a as ka kas rr
        if {![dict exists $ours $c] || [dict get [dict create {*}$pairs] $c] ne $kc} { lappend bad "line $ln: corner $c / $kc is not a corner pair"; continue }
        dict set got $c 1
        set o [dict get $ours $c]; set kd [dict get $kits $kc]
        lappend log "$c leakage $cell [dict get $o leak] ([minmax [dict get $o states]]) page $a ($as); $kitname [dict get $kd leak] ([minmax [dict get $kd states]]) page $ka ($kas); ratio page $rr"
        if {![near $a [dict get $o leak]] || ![range_ok $as {*}[minmax [dict get $o states]]]} { lappend bad "line $ln: $c leakage '$a ($as)', the Liberty [dict get $o leak] ([join [minmax [dict get $o states]] –])" }
        if {![near $ka [dict get $kd leak]] || ![range_ok $kas {*}[minmax [dict get $kd states]]]} { lappend bad "line $ln: $kc kit leakage '$ka ($kas)', the kit's Liberty [dict get $kd leak] ([join [minmax [dict get $kd states]] –])" }
        if {![near $rr [expr {[dict get $o leak] / [dict get $kd leak]}]]} { lappend bad "line $ln: $c leakage ratio '$rr'" }
    }
    # capacitance
    if {$capcols eq {}} {
        lappend bad "the page has no pin capacitance table"
    } else {
        lassign $capcols pins kc0 kins
        if {$pins ne [dict get $d0 inputs] || $kc0 ne $kitname || $kins ne [join [dict get $kits [lindex $pairs 1] inputs] {, }]} {
            lappend bad "the capacitance table's columns '$pins', '$kc0 $kins' are not the inputs of $cell and $kitname"
        }
    }
    set gotc {}
    foreach r $caprows {
        lassign $r ln c kc vals
        if {![dict exists $ours $c] || [dict get [dict create {*}$pairs] $c] ne $kc} { lappend bad "line $ln: corner $c / $kc is not a corner pair"; continue }
        dict set gotc $c 1
        set o [dict get $ours $c]; set kd [dict get $kits $kc]
        if {[llength $vals] != [llength [dict get $o inputs]] + 1} { lappend bad "line $ln: [llength $vals] capacitance entries"; continue }
        foreach p [dict get $o inputs] v [lrange $vals 0 end-1] {
            lassign [split [string map {" / " /} $v] /] rs fs
            lassign [dict get $o caps $p] rc fc
            lappend log "$c $p rise/fall [expr {$rc * 1e3}] / [expr {$fc * 1e3}] fF page $v"
            if {![near $rs [expr {$rc * 1e3}]] || ![near $fs [expr {$fc * 1e3}]]} { lappend bad "line $ln: $c $p capacitance '$v', the Liberty rise [expr {$rc * 1e3}] fall [expr {$fc * 1e3}] fF" }
        }
        lassign [split [string map {" / " /} [lindex $vals end]] /] rs fs
        set kr [minmax [lmap p [dict get $kd inputs] {expr {[lindex [dict get $kd caps $p] 0] * 1e3}}]]
        set kf [minmax [lmap p [dict get $kd inputs] {expr {[lindex [dict get $kd caps $p] 1] * 1e3}}]]
        lappend log "$kc $kitname rise $kr fall $kf fF page [lindex $vals end]"
        if {![range_ok $rs {*}$kr] || ![range_ok $fs {*}$kf]} { lappend bad "line $ln: $kc $kitname capacitance '[lindex $vals end]', the kit's Liberty rise [join $kr –] fall [join $kf –] fF" }
    }
    foreach {c kc} $pairs {
        if {![dict exists $got $c]} { lappend bad "the page has no leakage row at $c / $kc" }
        if {![dict exists $gotc $c]} { lappend bad "the page has no capacitance row at $c / $kc" }
    }
    return $bad
}

proc ::ixthal::dscheck::check_corners {ln t warm pairs ours n} {
    set bad {}
    set want {}
    set wwarm {}
    foreach {c kc} $pairs {
        set d [dict get $ours $c]
        set kt [dict get $n anchor corners $kc temp]; set kv [dict get $n anchor corners $kc vdd]
        foreach {x y what} [list [dict get $d temp] [dict get $n corners $c temp] "$c temperature" [dict get $d vdd] [dict get $n corners $c vdd] "$c voltage"] {
            if {$x != $y} { lappend bad "line $ln: the $what of the Liberty ($x) is not spec/numbers.json's ($y)" }
        }
        lappend want "$c [format %g [dict get $n corners $c vdd]] V [format %g [dict get $n corners $c temp]] C with $kc [format %g $kv] V [format %g $kt] C"
        if {$kt != [dict get $n corners $c temp]} { lappend wwarm "the kit's $kc is at [format %g $kt] C where our $c is at [format %g [dict get $n corners $c temp]] C" }
    }
    if {$t ne [join $want {; }]} { lappend bad "line $ln: corners '$t'; spec/numbers.json: '[join $want {; }]'" }
    if {$warm ne [join $wwarm {; }]} { lappend bad "line $ln: temperature note '$warm'; spec/numbers.json: '[join $wwarm {; }]'" }
    return $bad
}

# The kit cell: the rows of the choice table against the Liberty files, then the rule.
proc ::ixthal::dscheck::check_choice {cell kitname choice exactline nearest ours pairs ds kitrel n pts} {
    set bad {}
    set names [lmap r $choice {lindex $r 1}]
    if {$names ne [list $cell {*}[dict get $ds kit_cells]]} { return [list "the kit choice table lists '$names', expected $cell and datasheet.kit_cells"] }
    set kfirst [file join $::env(PDK_ROOT) $kitrel [dict get $n anchor corners [lindex $pairs 1] lib]]
    if {[catch {::ixthal::liberty::read_cells $kfirst [dict get $ds kit_cells]} kl]} { return [list "kit Liberty: $kl"] }
    set info {}
    foreach r $choice {
        lassign $r ln nm ft sn o tot sh
        if {$nm eq $cell} {
            set d [dict get $ours [lindex $pairs 0]]
        } elseif {[catch {figures [dict get $kl cells $nm] [dict get $kl header] $pts "$kfirst $nm"} d]} {
            lappend bad "kit Liberty: $d"; continue
        }
        lassign [dict get $d fn] kind fn
        set ins [dict get $d inputs]
        if {$kind eq "function"} {
            set vec [truth $fn $ins]
            set wt "[dict get $d output] = $fn"
        } else {
            set vec [set_vector [lindex [dict get $d st] 2] [llength $ins]]
            set wt "statetable, next state H"
        }
        set ones [llength [lsearch -all $vec 1]]
        set share [expr {double($ones) / [llength $vec]}]
        set wsn [sense_of $vec [llength $ins]]
        dict set info $nm [list $kind $vec $wsn $share [llength $ins]]
        if {$ft ne $wt || $sn ne $wsn || $o != $ones || $tot != [llength $vec] || ![near $sh $share]} {
            lappend bad "line $ln: $nm '$ft' $sn $o of $tot $sh; the Liberty: '$wt' $wsn $ones of [llength $vec] [format %.4f $share]"
        }
    }
    if {![dict exists $info $cell]} { return $bad }
    lassign [dict get $info $cell] kind vec sn share nin
    set exact {}; set best {}
    foreach k [dict get $ds kit_cells] {
        if {![dict exists $info $k]} continue
        lassign [dict get $info $k] kk kvec ksn kshare knin
        if {$kind eq "function" && $knin == $nin && $kvec eq $vec && $exact eq {}} { set exact $k }
        if {$ksn eq $sn && ($best eq {} || abs($kshare - $share) < [lindex $best 1] - 1e-12)} { set best [list $k [expr {abs($kshare - $share)}]] }
    }
    if {$exact ne {}} {
        if {$kitname ne $exact || $exactline ne [list $exact $cell] || $nearest ne {}} { lappend bad "the kit cell is '$kitname'; $exact has the function of $cell" }
    } else {
        if {$kitname ne [lindex $best 0] || $nearest ne [list $cell [lindex $best 0]] || $exactline ne {}} {
            lappend bad "the kit cell is '$kitname'; by the page's rule it is '[lindex $best 0]' (no listed kit cell has the function of $cell)"
        }
    }
    return $bad
}

# ---- the picture ---------------------------------------------------------------------------------------------
# {width height colours drawn_frac} of an 8-bit RGB or RGBA PNG; an error for anything else.
proc ::ixthal::dscheck::png_info {path} {
    if {![file exists $path]} { error "missing $path" }
    set f [open $path rb]; set b [read $f]; close $f
    if {[string range $b 0 7] ne "\x89PNG\r\n\x1a\n"} { error "$path is not a PNG (signature)" }
    set i 8; set idat {}; set hdr {}; set ended 0
    while {$i < [string length $b]} {
        if {[binary scan $b @${i}Ia4 len type] != 2} { error "$path: a chunk header is cut short" }
        set data [string range $b [expr {$i + 8}] [expr {$i + 7 + $len}]]
        if {[string length $data] != $len || [binary scan $b @[expr {$i + 8 + $len}]Iu crc] != 1} { error "$path: chunk $type is cut short" }
        if {[zlib crc32 "$type$data"] != $crc} { error "$path: chunk $type has a wrong CRC" }
        switch -- $type {
            IHDR { binary scan $data IIcucucucucu w h depth ctype comp filt inter; set hdr [list $w $h $depth $ctype $inter] }
            IDAT { append idat $data }
            IEND { set ended 1 }
        }
        set i [expr {$i + 12 + $len}]
    }
    if {$hdr eq {} || !$ended || $idat eq {}} { error "$path: no IHDR, IDAT or IEND" }
    lassign $hdr w h depth ctype inter
    if {$depth != 8 || $ctype ni {2 6} || $inter != 0} { error "$path: depth $depth colour type $ctype interlace $inter (8-bit RGB or RGBA expected)" }
    set bpp [expr {$ctype == 2 ? 3 : 4}]
    set raw [zlib decompress $idat]
    set stride [expr {$w * $bpp}]
    if {[string length $raw] != $h * ($stride + 1)} { error "$path: [string length $raw] bytes of image data for $w x $h" }
    set prev [lrepeat $stride 0]
    set count {}
    for {set y 0} {$y < $h} {incr y} {
        binary scan $raw @[expr {$y * ($stride + 1)}]cucu$stride ft row
        set cur {}
        for {set x 0} {$x < $stride} {incr x} {
            set a [expr {$x >= $bpp ? [lindex $cur [expr {$x - $bpp}]] : 0}]
            set up [lindex $prev $x]
            set c [expr {$x >= $bpp ? [lindex $prev [expr {$x - $bpp}]] : 0}]
            set v [lindex $row $x]
            switch -- $ft {
                0 {}
                1 { set v [expr {($v + $a) & 255}] }
                2 { set v [expr {($v + $up) & 255}] }
                3 { set v [expr {($v + ($a + $up) / 2) & 255}] }
                4 {
                    set p [expr {$a + $up - $c}]
                    set pa [expr {abs($p - $a)}]; set pb [expr {abs($p - $up)}]; set pc [expr {abs($p - $c)}]
                    set pr [expr {$pa <= $pb && $pa <= $pc ? $a : ($pb <= $pc ? $up : $c)}]
                    set v [expr {($v + $pr) & 255}]
                }
                default { error "$path: row $y has filter type $ft" }
            }
            lappend cur $v
        }
        for {set x 0} {$x < $stride} {incr x $bpp} { dict incr count [lrange $cur $x [expr {$x + 2}]] }
        set prev $cur
    }
    set most 0
    dict for {k v} $count { if {$v > $most} { set most $v } }
    return [list $w $h [dict size $count] [expr {1.0 - double($most) / ($w * $h)}]]
}

proc ::ixthal::dscheck::gds_size {gds cell} {
    if {![file exists $gds]} { error "missing $gds" }
    if {![info exists ::env(PYTHON_EXE)]} { error "PYTHON_EXE is not set (the GDS size is read with its klayout module)" }
    set py "import sys, klayout.db as db\nl = db.Layout(); l.read(sys.argv\[1\]); c = l.cell(sys.argv\[2\])\nif c is None: sys.exit('no cell ' + sys.argv\[2\])\nb = c.dbbox(); print(b.width(), b.height())"
    return [exec $::env(PYTHON_EXE) -c $py $gds $cell 2>@1]
}

proc ::ixthal::dscheck::check_png {png gds cell ds} {
    if {[catch {png_info $png} info]} { return [list "picture: $info"] }
    if {[catch {gds_size $gds $cell} sz]} { return [list "picture: the GDS size: $sz"] }
    lassign $info w h cols frac
    lassign $sz gw gh
    set bad {}
    set rel [expr {abs(($w / double($h)) / ($gw / $gh) - 1)}]
    if {$rel > [dict get $ds png_ratio_rel_max]} { lappend bad "picture: $w x $h px against the GDS's $gw x $gh um (aspect off by [format %.3f $rel], specification: at most [dict get $ds png_ratio_rel_max])" }
    if {$frac < [dict get $ds png_drawn_frac_min]} { lappend bad "picture: [format %.3f $frac] of the pixels drawn (specification: at least [dict get $ds png_drawn_frac_min])" }
    if {$cols < [dict get $ds png_colours_min]} { lappend bad "picture: $cols colours (specification: at least [dict get $ds png_colours_min])" }
    return $bad
}

# ---- the gate -------------------------------------------------------------------------------------------
proc ::ixthal::dscheck::main {argv} {
    variable root
    set o [dict create]
    foreach {k v} $argv {
        if {$k ni {-cell -page -lib -regenlib -png -gds -out}} { error "datasheet_check: unknown option $k" }
        dict set o [string range $k 1 end] $v
    }
    foreach k {cell page lib regenlib png gds out} {
        if {![dict exists $o $k]} { error "datasheet_check: -$k is needed" }
    }
    set cell [dict get $o cell]
    file mkdir [dict get $o out]
    set bad {}
    set log {}
    if {[catch {rd [dict get $o page]} text]} {
        lappend bad "no page: $text"
    } else {
        if {[catch {check_page $cell $text [dict get $o lib] log} b]} { set b [list "the check failed: $b"] }
        lappend bad {*}$b
        # current: the writer run again on this run's Liberty files gives the same page
        set regen [file join [dict get $o out] regen.datasheet.md]
        file delete $regen
        if {[catch {exec [info nameofexecutable] [file join $root views datasheet.tcl] -cell $cell -lib [dict get $o regenlib] -out $regen 2>@1} e]} {
            lappend bad "regeneration failed: [lindex [split $e \n] end]"
        } elseif {[rd $regen] ne $text} {
            lappend bad "the page is not current: it differs from a regeneration ($regen) at line [first_diff $text [rd $regen]]"
        }
    }
    if {[catch {check_png [dict get $o png] [dict get $o gds] $cell [dict get [numbers] datasheet]} b]} { set b [list "picture: $b"] }
    lappend bad {*}$b
    set f [open [file join [dict get $o out] report.txt] w]
    fconfigure $f -encoding utf-8
    puts $f "datasheet check of $cell: page [dict get $o page], Liberty [dict get $o lib], regenerated from [dict get $o regenlib]"
    foreach l $log { puts $f $l }
    foreach l $bad { puts $f "PROBLEM $l" }
    close $f
    if {[llength $bad]} {
        set fig [join [lrange $bad 0 2] {; }]
        if {[llength $bad] > 3} { append fig "; and [expr {[llength $bad] - 3}] more ([file join [dict get $o out] report.txt])" }
        puts "GATE datasheet $cell FAIL [string map {\n { }} $fig]"
        return 1
    }
    puts "GATE datasheet $cell PASS [llength $log] comparisons: every figure equals the Liberty files and the kit's within the printed rounding; the page equals a regeneration; the picture [join [lrange [png_info [dict get $o png]] 0 1] x] px"
    return 0
}

proc ::ixthal::dscheck::first_diff {a b} {
    set la [split $a \n]; set lb [split $b \n]
    for {set i 0} {$i < max([llength $la], [llength $lb])} {incr i} {
        if {[lindex $la $i] ne [lindex $lb $i]} { return [expr {$i + 1}] }
    }
    return [expr {$i + 1}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::ixthal::dscheck::main $argv} rc]} {
        set c [expr {[lsearch -exact $argv -cell] >= 0 ? [lindex $argv [expr {[lsearch -exact $argv -cell] + 1}]] : "?"}]
        puts "GATE datasheet $c FAIL the check could not run: [string map {\n { }} $rc]"
        exit 1
    }
    exit $rc
}
