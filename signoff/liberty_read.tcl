# Ixthal Liberty reader: parses Liberty text (the kit's files and the project's own) into a tree of
# statements, and pulls out the figures the checks compare. Anything it cannot parse is an error
# naming the file and line; it never skips a statement silently.
#
# A statement is one of
#   {group NAME ARGS BODY}   e.g. cell (TH22) { ... }      ARGS a list, BODY a list of statements
#   {attr NAME VALUE}        e.g. area : 12.7 ;
#   {complex NAME ARGS}      e.g. index_1 ("0.1, 0.2") ;
namespace eval ::ixthal::liberty {}

proc ::ixthal::liberty::_lineof {text pos} {
    return [expr {[regexp -all {\n} [string range $text 0 $pos]] + 1}]
}

# Tokens: quoted strings, words (names, numbers, expressions without blanks), punctuation.
proc ::ixthal::liberty::tokenize {text {what text}} {
    # comments and line continuations go first (kept as blanks so positions stay right)
    set text [regsub -all {/\*.*?\*/} $text { }]
    set text [regsub -all {\\[ \t]*\r?\n} $text { }]
    set toks {}
    set pos {}
    set re {"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+|"}
    foreach span [regexp -all -inline -indices $re $text] {
        lassign $span a b
        set tok [string range $text $a $b]
        if {$tok eq "\""} {
            error "liberty: $what line [_lineof $text $a]: unterminated string"
        }
        lappend toks $tok
        lappend pos $a
    }
    # anything that is neither blank nor a token is an unparsable character
    set rest [regsub -all $re $text {}]
    if {[string trim $rest] ne {}} {
        error "liberty: $what: unparsable text '[string range [string trim $rest] 0 20]'"
    }
    return [list $toks $pos $text]
}

proc ::ixthal::liberty::parse_text {text {what text}} {
    variable T
    variable P
    variable S
    variable I
    variable W
    lassign [tokenize $text $what] T P S
    set I 0
    set W $what
    set body [_stmts 0]
    if {$I < [llength $T]} { _err "unexpected '[lindex $T $I]'" }
    unset T P S
    return $body
}

proc ::ixthal::liberty::_err {msg} {
    variable T
    variable P
    variable S
    variable I
    variable W
    if {$I < [llength $P]} {
        set line [_lineof $S [lindex $P $I]]
    } else {
        set line "end"
    }
    unset -nocomplain T P S
    error "liberty: $W line $line: $msg"
}

proc ::ixthal::liberty::_unq {tok} {
    if {[string index $tok 0] eq "\""} { return [string range $tok 1 end-1] }
    return $tok
}

proc ::ixthal::liberty::_stmts {ingroup} {
    variable T
    variable I
    set out {}
    set n [llength $T]
    while {$I < $n} {
        set tok [lindex $T $I]
        if {$tok eq "\}"} {
            if {!$ingroup} { _err "unmatched '\}'" }
            return $out
        }
        if {$tok eq ";"} { incr I; continue }
        if {[string first [string index $tok 0] "{}();:,\""] >= 0} { _err "expected a name, found '$tok'" }
        set name $tok
        incr I
        set nx [lindex $T $I]
        if {$nx eq ":"} {
            incr I
            if {$I >= $n} { _err "attribute $name has no value" }
            set v [lindex $T $I]
            if {[string first $v "{}();:,"] >= 0 && [string length $v] == 1} { _err "attribute $name has no value" }
            incr I
            # a value may run on over several words until ';' (e.g. expressions with blanks)
            while {$I < $n && [lindex $T $I] ni {; \}}} {
                set w [lindex $T $I]
                if {[string length $w] == 1 && [string first $w "{}():,"] >= 0} { _err "unexpected '$w' in attribute $name" }
                append v " " $w
                incr I
            }
            if {$I >= $n || [lindex $T $I] ne ";"} { _err "attribute $name is not closed by ';'" }
            incr I
            lappend out [list attr $name [_unq $v]]
        } elseif {$nx eq "("} {
            incr I
            set args {}
            set cur {}
            set have 0
            while {1} {
                if {$I >= $n} { _err "'(' of $name is not closed" }
                set t [lindex $T $I]
                incr I
                if {$t eq ")"} break
                if {$t eq ","} {
                    lappend args $cur
                    set cur {}
                    set have 0
                    continue
                }
                if {[string length $t] == 1 && [string first $t "{};:("] >= 0} { _err "unexpected '$t' in the arguments of $name" }
                if {$have} { append cur " " [_unq $t] } else { set cur [_unq $t] }
                set have 1
            }
            if {$have || [llength $args]} { lappend args $cur }
            if {$I < $n && [lindex $T $I] eq "\{"} {
                incr I
                set body [_stmts 1]
                if {$I >= $n || [lindex $T $I] ne "\}"} { _err "group $name ([join $args ,]) is not closed" }
                incr I
                lappend out [list group $name $args $body]
            } else {
                if {$I < $n && [lindex $T $I] eq ";"} { incr I }
                lappend out [list complex $name $args]
            }
        } else {
            _err "expected ':' or '(' after $name, found '$nx'"
        }
    }
    if {$ingroup} { _err "a group is not closed at the end of the text" }
    return $out
}

proc ::ixthal::liberty::read_file {path} {
    if {![file exists $path]} { error "liberty: file $path does not exist" }
    if {![file readable $path]} { error "liberty: cannot read $path" }
    set f [open $path r]; set t [read $f]; close $f
    if {[string trim $t] eq {}} { error "liberty: $path is empty" }
    return [parse_text $t $path]
}

# Read only the library header (attributes and templates before the first cell) and the named
# cells of a large file: each cell's group text is cut out by brace matching, then parsed.
proc ::ixthal::liberty::read_cells {path cells} {
    if {![file exists $path]} { error "liberty: file $path does not exist" }
    set f [open $path r]; set t [read $f]; close $f
    set first [regexp -indices -inline {\n\s*cell\s*\(} $t]
    if {$first eq {}} { error "liberty: $path has no cell group" }
    set headtext [string range $t 0 [lindex $first 0 0]]
    # close the library group so the header parses on its own
    set head [parse_text "$headtext\n\}\n" "$path (header)"]
    set lib [find_one $head group library]
    set out [dict create library [lindex $lib 2] header [lindex $lib 3] cells {}]
    foreach c $cells {
        set re "\\n\\s*cell\\s*\\(\\s*\"?[regsub -all {\W} $c {\\&}]\"?\\s*\\)\\s*\\\{"
        if {![regexp -indices $re $t m]} { error "liberty: $path has no cell $c" }
        set a [expr {[lindex $m 0] + 1}]
        set i [lindex $m 1]
        set depth 1
        set n [string length $t]
        while {$depth > 0} {
            set nb [string first "\{" $t [expr {$i + 1}]]
            set cb [string first "\}" $t [expr {$i + 1}]]
            if {$cb < 0} { error "liberty: $path cell $c is not closed" }
            if {$nb >= 0 && $nb < $cb} { incr depth; set i $nb } else { incr depth -1; set i $cb }
        }
        set body [parse_text [string range $t $a $i] "$path (cell $c)"]
        dict set out cells $c [find_one $body group cell]
    }
    return $out
}

# ---------------------------------------------------------------------------------------------
# Tree helpers
proc ::ixthal::liberty::find_all {stmts type name} {
    set r {}
    foreach s $stmts {
        if {[lindex $s 0] eq $type && [lindex $s 1] eq $name} { lappend r $s }
    }
    return $r
}

proc ::ixthal::liberty::find_one {stmts type name {what {}}} {
    set r [find_all $stmts $type $name]
    if {[llength $r] != 1} {
        error "liberty: expected one $type '$name'[expr {$what ne {} ? " in $what" : ""}], found [llength $r]"
    }
    return [lindex $r 0]
}

proc ::ixthal::liberty::attr {stmts name {what {}}} {
    return [lindex [find_one $stmts attr $name $what] 2]
}

proc ::ixthal::liberty::number {s what} {
    if {![string is double -strict $s]} { error "liberty: $what: '$s' is not a number" }
    return [expr {double($s)}]
}

proc ::ixthal::liberty::numlist {s what} {
    set r {}
    foreach x [split $s ,] {
        lappend r [number [string trim $x] $what]
    }
    return $r
}

# A table group (cell_rise etc.) -> dict index_1 index_2 values (list of rows)
proc ::ixthal::liberty::table {grp what} {
    set body [lindex $grp 3]
    set i1 [numlist [lindex [find_one $body complex index_1 $what] 2 0] "$what index_1"]
    set i2 [numlist [lindex [find_one $body complex index_2 $what] 2 0] "$what index_2"]
    set rows {}
    foreach r [lindex [find_one $body complex values $what] 2] {
        set row [numlist $r "$what values"]
        if {[llength $row] != [llength $i2]} {
            error "liberty: $what: a values row has [llength $row] entries, index_2 has [llength $i2]"
        }
        lappend rows $row
    }
    if {[llength $rows] != [llength $i1]} {
        error "liberty: $what: values has [llength $rows] rows, index_1 has [llength $i1]"
    }
    return [dict create index_1 $i1 index_2 $i2 values $rows]
}

# The timing group of output pin OUT related to input REL, in a cell group.
proc ::ixthal::liberty::timing_group {cellgrp out rel} {
    set cname [lindex $cellgrp 2 0]
    set pin {}
    foreach p [find_all [lindex $cellgrp 3] group pin] {
        if {[lindex $p 2 0] eq $out} { set pin $p }
    }
    if {$pin eq {}} { error "liberty: cell $cname has no pin $out" }
    set found {}
    foreach tg [find_all [lindex $pin 3] group timing] {
        if {[string trim [attr [lindex $tg 3] related_pin "$cname/$out timing"]] eq $rel} { lappend found $tg }
    }
    if {[llength $found] != 1} {
        error "liberty: cell $cname pin $out: expected one timing group related to $rel, found [llength $found]"
    }
    return [lindex $found 0]
}

proc ::ixthal::liberty::arc_table {cellgrp out rel kind} {
    set cname [lindex $cellgrp 2 0]
    set tg [timing_group $cellgrp $out $rel]
    return [table [find_one [lindex $tg 3] group $kind "$cname $rel->$out"] "$cname $rel->$out $kind"]
}

# Every number in a cell, flattened to {key value}: tables (each point, internal_power too),
# capacitances, leakage, area. Used by the regeneration check, which must compare every figure.
proc ::ixthal::liberty::cell_figures {cellgrp} {
    set cname [lindex $cellgrp 2 0]
    set body [lindex $cellgrp 3]
    set fig {}
    dict set fig "$cname area" [list area [number [attr $body area $cname] "$cname area"]]
    if {[llength [find_all $body attr cell_leakage_power]]} {
        dict set fig "$cname cell_leakage_power" [list leakage [number [attr $body cell_leakage_power $cname] "$cname leakage"]]
    }
    foreach lp [find_all $body group leakage_power] {
        set w [attr [lindex $lp 3] when "$cname leakage_power"]
        set key "$cname leakage_power $w"
        if {[dict exists $fig $key]} { error "liberty: cell $cname has two leakage_power groups for '$w'" }
        dict set fig $key [list leakage [number [attr [lindex $lp 3] value "$cname leakage $w"] "$cname leakage $w"]]
    }
    foreach pin [find_all $body group pin] {
        set pn [lindex $pin 2 0]
        set pb [lindex $pin 3]
        foreach a {capacitance rise_capacitance fall_capacitance} {
            if {[llength [find_all $pb attr $a]]} {
                dict set fig "$cname $pn $a" [list cap [number [attr $pb $a] "$cname $pn $a"]]
            }
        }
        # capacitance ranges: each end in its written place (first the least, then the greatest)
        foreach e {rise fall} {
            foreach r [find_all $pb complex ${e}_capacitance_range] {
                set v [lindex $r 2]
                if {[llength $v] != 2} { error "liberty: $cname/$pn ${e}_capacitance_range has [llength $v] values" }
                foreach x $v end {first second} {
                    dict set fig "$cname $pn ${e}_capacitance_range $end" [list cap [number [string trim $x] "$cname $pn ${e}_capacitance_range"]]
                }
            }
        }
        foreach tg [find_all $pb group timing] {
            set rel [string trim [attr [lindex $tg 3] related_pin "$cname/$pn timing"]]
            foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                foreach g [find_all [lindex $tg 3] group $kind] {
                    set tb [table $g "$cname $rel->$pn $kind"]
                    set i 0
                    foreach row [dict get $tb values] {
                        set j 0
                        foreach v $row {
                            dict set fig "$cname $rel->$pn $kind $i $j" [list time $v]
                            incr j
                        }
                        incr i
                    }
                    dict set fig "$cname $rel->$pn $kind index_1" [list index [dict get $tb index_1]]
                    dict set fig "$cname $rel->$pn $kind index_2" [list index [dict get $tb index_2]]
                }
            }
        }
        set fig [dict merge $fig [power_figures $cname $pn $pb]]
    }
    return $fig
}

# The internal_power figures of one pin, kind energy (pJ): an output's 7x7 tables keyed by related
# pin, an input's 7x1 tables keyed by `when` ("default" for the group without one).
proc ::ixthal::liberty::power_figures {cname pn pb} {
    set fig {}
    foreach ip [find_all $pb group internal_power] {
        set ib [lindex $ip 3]
        if {[llength [find_all $ib attr related_pin]]} {
            set key "$cname [string trim [attr $ib related_pin "$cname/$pn internal_power"]]->$pn internal_power"
        } elseif {[llength [find_all $ib attr when]]} {
            set key "$cname $pn internal_power when=[string trim [attr $ib when "$cname/$pn internal_power"]]"
        } else {
            set key "$cname $pn internal_power default"
        }
        foreach kind {rise_power fall_power} {
            set g [find_one $ib group $kind "$key"]
            if {[llength [find_all [lindex $g 3] complex index_2]]} {
                set tb [table $g "$key $kind"]
                dict set fig "$key $kind index_2" [list index [dict get $tb index_2]]
            } else {
                set tb [power_vector $g "$key $kind"]
            }
            if {[dict exists $fig "$key $kind index_1"]} { error "liberty: $key has two $kind tables" }
            dict set fig "$key $kind index_1" [list index [dict get $tb index_1]]
            set i 0
            foreach row [dict get $tb values] {
                set j 0
                foreach v $row {
                    dict set fig "$key $kind $i $j" [list energy $v]
                    incr j
                }
                incr i
            }
        }
    }
    return $fig
}

# A one-index table (the kit's passive power tables) -> dict index_1 values (one row).
proc ::ixthal::liberty::power_vector {grp what} {
    set body [lindex $grp 3]
    set i1 [numlist [lindex [find_one $body complex index_1 $what] 2 0] "$what index_1"]
    set vals [lindex [find_one $body complex values $what] 2]
    if {[llength $vals] != 1} { error "liberty: $what: values has [llength $vals] rows, expected one" }
    set row [numlist [lindex $vals 0] "$what values"]
    if {[llength $row] != [llength $i1]} {
        error "liberty: $what: values has [llength $row] entries, index_1 has [llength $i1]"
    }
    return [dict create index_1 $i1 values [list $row]]
}

# Library units the project writes (and the kit uses): checked before figures are compared.
proc ::ixthal::liberty::check_units {libbody what} {
    set want {time_unit 1ns leakage_power_unit 1pW voltage_unit 1V current_unit 1uA}
    dict for {k v} $want {
        set got [string trim [attr $libbody $k $what]]
        if {$got ne $v} { error "liberty: $what: $k is '$got', expected '$v'" }
    }
    set cl [find_one $libbody complex capacitive_load_unit $what]
    set args [lindex $cl 2]
    if {[llength $args] != 2 || [lindex $args 0] != 1 || ![string equal -nocase [string trim [lindex $args 1]] pf]} {
        error "liberty: $what: capacitive_load_unit is ([join $args ,]), expected (1,pf)"
    }
}

# Bilinear interpolation in a table (extrapolates linearly outside the grid, like STA).
proc ::ixthal::liberty::interp {tab x y} {
    set i1 [dict get $tab index_1]
    set i2 [dict get $tab index_2]
    set v [dict get $tab values]
    set a [_seg $i1 $x]
    set b [_seg $i2 $y]
    set x0 [lindex $i1 $a]; set x1 [lindex $i1 [expr {$a + 1}]]
    set y0 [lindex $i2 $b]; set y1 [lindex $i2 [expr {$b + 1}]]
    set tx [expr {($x - $x0) / double($x1 - $x0)}]
    set ty [expr {($y - $y0) / double($y1 - $y0)}]
    set v00 [lindex $v $a $b]
    set v01 [lindex $v $a [expr {$b + 1}]]
    set v10 [lindex $v [expr {$a + 1}] $b]
    set v11 [lindex $v [expr {$a + 1}] [expr {$b + 1}]]
    return [expr {(1 - $tx) * (1 - $ty) * $v00 + (1 - $tx) * $ty * $v01 + $tx * (1 - $ty) * $v10 + $tx * $ty * $v11}]
}

proc ::ixthal::liberty::_seg {idx x} {
    set n [llength $idx]
    if {$n < 2} { error "liberty: an index needs two or more points to interpolate" }
    for {set k 0} {$k < $n - 2} {incr k} {
        if {$x < [lindex $idx [expr {$k + 1}]]} { return $k }
    }
    return [expr {$n - 2}]
}

# The characteriser's side state of a rising arc (char/char.tcl describe_threshold), enumerated here for
# the Liberty checks: of the assignments of the inputs other than pin in binary order (the first other
# input the most significant bit), the first with the largest weighted sum below m. Returns {sum high}:
# that sum (-1 when no assignment stays below m) and the other inputs it holds high.
proc ::ixthal::liberty::side_state {inputs weights m pin} {
    set others {}
    foreach p $inputs q $weights { if {$p ne $pin} { lappend others $p $q } }
    set n [expr {[llength $others] / 2}]
    set best -1
    set high {}
    for {set code 0} {$code < (1 << $n)} {incr code} {
        set sum 0
        set on {}
        set k 0
        foreach {p q} $others {
            if {($code >> ($n - 1 - $k)) & 1} { incr sum $q; lappend on $p }
            incr k
        }
        if {$sum < $m && $sum > $best} { set best $sum; set high $on }
    }
    return [list $best $high]
}
