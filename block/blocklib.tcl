# blocklib.tcl - the block checks' pure procedures (no tool runs): SDC writer and checker, STA log reader and
# worst-arc picker, Verilog reader and CDL writer, simulation trace checker.
# Used by block/block.tcl (the gates) and tests/unit/block.test.
#
# API (namespace ::ixthal::block):
#   sdc_text N                     -> SDC text from numbers dict N (block.sdc and block.derates)
#   sdc_parse text                 -> dict of the values in an SDC written by sdc_text (error on an unknown line)
#   sdc_diff text N                -> list of differences between an SDC text and N (empty when equal)
#   sta_runs N                     -> list of {corner lib rc}: each corner of N with its Liberty name and RC corner
#   worst arcs                     -> {arc ns} of the largest delay in a list of {arc ns} (error when empty)
#   sta_read text corner lib rc inputs outputs
#                                  -> dict ok 0|1 reason .. worst {arc ns} arcs {...}: reads a log of block/sta.tcl
#   verilog_read text              -> dict module ports {..} dirs {port dir} insts {{name master {pin net ...}} ...}
#   cdl_ports text cell            -> the port list of .SUBCKT cell in a CDL text (error when absent)
#   cdl_write V cellcdl physical   -> CDL text: the cells' CDL text, then the top subcircuit of V (X-lines, ports
#                                     in each cell's CDL order); instances of masters in physical are left out
#   sim_check text cycles D        -> dict ok 0|1 reason .. moves {port n ...} ones {group n}: checks a testbench
#                                     trace against the design D of block/design.tcl
#   largest values                 -> the largest of a list of finite numbers (error when empty); block/sta.tcl
#                                     and block/xcheck_sta.tcl take the worst path delay with it
#   stage_outputs out top stage    -> the files and folders in out that stage pnr or merge (and every step after
#                                     it) writes, stamps included
#   stage_start out top stage      -> deletes them; stage_end out stage err: writes out/<stage>.done, or
#                                     out/<stage>.failed holding err
#   stage_error out stages         -> "" when every stage named finished, else why not (its recorded error)

namespace eval ::ixthal::block {}

proc ::ixthal::block::num {N args} {
    if {![dict exists $N {*}$args]} { error "numbers file has no value at [join $args .]" }
    set v [dict get $N {*}$args]
    return $v
}

proc ::ixthal::block::isnum {v} { return [string is double -strict $v] }

# A finite number (Inf and NaN are not).
proc ::ixthal::block::finite {v} {
    if {![string is double -strict $v]} { return 0 }
    if {[catch {expr {abs($v) < Inf}} r]} { return 0 }
    return $r
}

# ---- SDC ------------------------------------------------------------------------------------------------------
proc ::ixthal::block::sdc_text {N} {
    set s [num $N block sdc]
    foreach k {virtual_clock period_ns input_delay_ns output_delay_ns input_transition_ns output_load_pf} {
        num $N block sdc $k
    }
    foreach k {early late} { num $N block derates $k }
    set clk [dict get $s virtual_clock]
    set t "# SDC of the block, written by block/block.tcl from spec/numbers.json block.sdc and block.derates.\n"
    append t "# Units: ns, pF (the Liberty's). A virtual clock times the input-to-output arcs.\n"
    append t "create_clock -name $clk -period [dict get $s period_ns]\n"
    append t "set_input_delay [dict get $s input_delay_ns] -clock $clk \[all_inputs\]\n"
    append t "set_output_delay [dict get $s output_delay_ns] -clock $clk \[all_outputs\]\n"
    append t "set_input_transition [dict get $s input_transition_ns] \[all_inputs\]\n"
    append t "set_load [dict get $s output_load_pf] \[all_outputs\]\n"
    append t "set_timing_derate -early [num $N block derates early]\n"
    append t "set_timing_derate -late [num $N block derates late]\n"
    return $t
}

proc ::ixthal::block::sdc_parse {text} {
    set d [dict create]
    set ln 0
    foreach line [split $text \n] {
        incr ln
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^create_clock -name (\S+) -period (\S+)$} $line -> c p]} {
            dict set d virtual_clock $c; dict set d period_ns $p
        } elseif {[regexp {^set_input_delay (\S+) -clock (\S+) \[all_inputs\]$} $line -> v c]} {
            dict set d input_delay_ns $v; dict set d input_delay_clock $c
        } elseif {[regexp {^set_output_delay (\S+) -clock (\S+) \[all_outputs\]$} $line -> v c]} {
            dict set d output_delay_ns $v; dict set d output_delay_clock $c
        } elseif {[regexp {^set_input_transition (\S+) \[all_inputs\]$} $line -> v]} {
            dict set d input_transition_ns $v
        } elseif {[regexp {^set_load (\S+) \[all_outputs\]$} $line -> v]} {
            dict set d output_load_pf $v
        } elseif {[regexp {^set_timing_derate -(early|late) (\S+)$} $line -> k v]} {
            dict set d derate_$k $v
        } else {
            error "SDC line $ln not understood: $line"
        }
    }
    return $d
}

# Differences between an SDC text and the numbers: every value compared, a missing one is a difference.
proc ::ixthal::block::sdc_diff {text N} {
    if {[catch {sdc_parse $text} d]} { return [list $d] }
    set want [dict create]
    foreach k {virtual_clock period_ns input_delay_ns output_delay_ns input_transition_ns output_load_pf} {
        if {[catch {dict set want $k [num $N block sdc $k]} e]} { return [list $e] }
    }
    foreach k {early late} {
        if {[catch {dict set want derate_$k [num $N block derates $k]} e]} { return [list $e] }
    }
    dict set want input_delay_clock [dict get $want virtual_clock]
    dict set want output_delay_clock [dict get $want virtual_clock]
    set diffs {}
    dict for {k w} $want {
        if {![dict exists $d $k]} { lappend diffs "$k missing from the SDC (numbers: $w)"; continue }
        set g [dict get $d $k]
        if {[isnum $w] && [isnum $g]} {
            if {$g != $w} { lappend diffs "$k is $g in the SDC, $w in the numbers" }
        } elseif {$g ne $w} {
            lappend diffs "$k is $g in the SDC, $w in the numbers"
        }
    }
    return $diffs
}

# ---- STA ------------------------------------------------------------------------------------------------------
proc ::ixthal::block::sta_runs {N} {
    set runs {}
    set corners [num $N corners]
    if {[dict size $corners] == 0} { error "numbers file has no corners" }
    dict for {c cd} $corners {
        set lib [num $N corners $c lib]
        set rc  [num $N block corner_rc $c]
        lappend runs [list $c $lib $rc]
    }
    # every RC pair must name a corner
    dict for {c rc} [num $N block corner_rc] {
        if {![dict exists $corners $c]} { error "numbers block.corner_rc names corner $c that is not in corners" }
    }
    return $runs
}

# Largest delay of {arc ns} pairs; ties keep the first.
proc ::ixthal::block::worst {arcs} {
    if {[llength $arcs] == 0} { error "no arcs" }
    set best ""
    foreach a $arcs {
        lassign $a arc ns
        if {![finite $ns]} { error "arc $arc has no finite delay ($ns)" }
        if {$best eq "" || $ns > [lindex $best 1]} { set best [list $arc $ns] }
    }
    return $best
}

# Largest of a list of numbers (the worst of several path delays); error when empty or not finite.
proc ::ixthal::block::largest {values} {
    if {[llength $values] == 0} { error "no values" }
    set best ""
    foreach v $values {
        if {![finite $v]} { error "value '$v' is not a finite number" }
        if {$best eq "" || $v > $best} { set best $v }
    }
    return $best
}

# Reads the log of block/sta.tcl. Expected lines (anything else from sta is allowed unless it is an error):
#   STA begin <corner> lib <liberty file> rc <rc corner>
#   STA read liberty|netlist|spef|sdc <file>
#   ARC <in> <out> <ns>            one per input-output pair (the max over rise and fall)
#   STA end <corner>
proc ::ixthal::block::sta_read {text corner lib rc inputs outputs} {
    set res [dict create ok 0 reason "" worst "" arcs {}]
    set begun 0; set ended 0; set reads {}; set arcs [dict create]
    set ln 0
    foreach line [split $text \n] {
        incr ln
        set t [string trim $line]
        if {[regexp -nocase {^(error|\[error|fatal)} $t] || [string match "STA ERROR*" $t]} {
            dict set res reason "sta error at line $ln: $t"; return $res
        }
        if {[string match "STA *" $t]} {
            if {[regexp {^STA begin (\S+) lib (\S+) rc (\S+)$} $t -> c l r]} {
                if {$begun} { dict set res reason "second STA begin at line $ln"; return $res }
                if {$c ne $corner} { dict set res reason "log is for corner $c, not $corner"; return $res }
                if {[file rootname [file tail $l]] ne $lib} { dict set res reason "corner $corner read $l, numbers name $lib"; return $res }
                if {$r ne $rc} { dict set res reason "corner $corner used RC corner $r, numbers name $rc"; return $res }
                set begun 1
            } elseif {[regexp {^STA read (liberty|netlist|spef|sdc) (\S+)$} $t -> what f]} {
                if {!$begun || $ended} { dict set res reason "read outside the run at line $ln"; return $res }
                lappend reads $what
            } elseif {[regexp {^STA end (\S+)$} $t -> c]} {
                if {!$begun || $c ne $corner} { dict set res reason "unexpected end at line $ln: $t"; return $res }
                set ended 1
            } else {
                dict set res reason "line $ln not understood: $t"; return $res
            }
            continue
        }
        if {[string match "ARC *" $t]} {
            if {![regexp {^ARC (\S+) (\S+) (\S+)$} $t -> i o ns] || !$begun || $ended} {
                dict set res reason "line $ln not understood: $t"; return $res
            }
            if {![finite $ns]} {
                dict set res reason "arc $i->$o delay '$ns' is not finite"; return $res
            }
            if {$ns < 0} { dict set res reason "arc $i->$o delay $ns is negative"; return $res }
            if {[dict exists $arcs $i->$o]} { dict set res reason "arc $i->$o reported twice"; return $res }
            dict set arcs $i->$o $ns
        }
    }
    if {!$begun} { dict set res reason "no 'STA begin' section (corner $corner)"; return $res }
    if {!$ended} { dict set res reason "no 'STA end' section (corner $corner): run did not finish"; return $res }
    foreach w {liberty netlist sdc} {
        if {$w ni $reads} { dict set res reason "the $w was not read"; return $res }
    }
    set list {}
    foreach i $inputs {
        foreach o $outputs {
            if {![dict exists $arcs $i->$o]} { dict set res reason "no arc $i->$o reported"; return $res }
            lappend list [list $i->$o [dict get $arcs $i->$o]]
        }
    }
    dict for {k v} $arcs {
        if {[lsearch -exact -index 0 $list $k] < 0} { dict set res reason "arc $k is not an input-to-output pair"; return $res }
    }
    dict set res arcs $list
    dict set res worst [worst $list]
    dict set res ok 1
    return $res
}

# ---- Verilog and CDL --------------------------------------------------------------------------------------------
# Reads one flat structural module as written by OpenROAD's write_verilog (no buses, no assigns).
proc ::ixthal::block::verilog_read {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text "" text
    set stmts [split $text ";"]
    set mod ""; set ports {}; set dirs [dict create]; set insts {}; set wires {}; set ended 0
    foreach s $stmts {
        set s [string trim [regsub -all {\s+} $s " "]]
        if {$s eq ""} continue
        if {$ended} { error "text after endmodule: $s" }
        if {[regexp {^module (\S+) \((.*)\)$} $s -> mod plist]} {
            foreach p [split $plist ,] { set p [string trim $p]; if {$p ne ""} { lappend ports $p } }
            continue
        }
        if {$mod eq ""} { error "statement before the module header: $s" }
        if {[string match "endmodule*" $s]} {
            set rest [string trim [string range $s 9 end]]
            set ended 1
            if {$rest eq ""} continue
            error "text after endmodule: $rest"
        }
        if {[regexp {^(input|output|inout|wire) (.*)$} $s -> kw names]} {
            if {[string first {[} $names] >= 0} { error "bus declarations are not handled: $s" }
            foreach n [split $names ,] {
                set n [string trim $n]
                if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $n]} { error "name not handled: '$n' in: $s" }
                if {$kw eq "wire"} { lappend wires $n } else { dict set dirs $n $kw }
            }
            continue
        }
        if {[regexp {^([A-Za-z_][A-Za-z0-9_$]*) ([A-Za-z_][A-Za-z0-9_$]*) \((.*)\)$} $s -> master name conns]} {
            set pins {}
            set conns [string trim $conns]
            if {$conns ne ""} {
                foreach c [split $conns ,] {
                    set c [string trim $c]
                    if {![regexp {^\.([A-Za-z_][A-Za-z0-9_$]*)\s*\(\s*([A-Za-z_][A-Za-z0-9_$]*)?\s*\)$} $c -> pin net]} {
                        error "connection not handled in instance $name: '$c'"
                    }
                    if {[dict exists $pins $pin]} { error "pin $pin of $name connected twice" }
                    dict set pins $pin $net
                }
            }
            lappend insts [list $name $master $pins]
            continue
        }
        error "statement not understood: $s"
    }
    if {$mod eq ""} { error "no module found" }
    if {!$ended} { error "module $mod has no endmodule" }
    foreach p $ports { if {![dict exists $dirs $p]} { error "port $p of $mod has no direction" } }
    return [dict create module $mod ports $ports dirs $dirs insts $insts wires $wires]
}

proc ::ixthal::block::cdl_ports {text cell} {
    # join continuation lines
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        set t [regexp -all -inline {\S+} $line]
        if {[string toupper [lindex $t 0]] eq ".SUBCKT" && [lindex $t 1] eq $cell} {
            set ports {}
            foreach p [lrange $t 2 end] { if {[string first = $p] >= 0} break ; lappend ports $p }
            return $ports
        }
    }
    error "no .SUBCKT $cell in the CDL"
}

# V: dict from verilog_read; cellcdl: dict master -> CDL text; physical: masters with no devices (fill), left out.
proc ::ixthal::block::cdl_write {V cellcdl physical} {
    set top [dict get $V module]
    set out "* $top: CDL written by block/block.tcl from the routed netlist, with the cells' CDL included.\n"
    set used {}
    foreach inst [dict get $V insts] {
        lassign $inst name master pins
        if {$master in $physical} continue
        if {$master ni $used} { lappend used $master }
    }
    foreach m [lsort $used] {
        if {![dict exists $cellcdl $m]} { error "no CDL for cell $m" }
        append out "\n* ---- cell $m\n[string trimright [dict get $cellcdl $m]]\n"
    }
    append out "\n.SUBCKT $top [join [dict get $V ports] { }]\n"
    foreach inst [dict get $V insts] {
        lassign $inst name master pins
        if {$master in $physical} continue
        set order [cdl_ports [dict get $cellcdl $master] $master]
        set nets {}
        foreach p $order {
            if {![dict exists $pins $p]} { error "instance $name ($master) has no connection for port $p" }
            set n [dict get $pins $p]
            if {$n eq ""} { error "instance $name ($master) port $p is unconnected" }
            lappend nets $n
        }
        foreach p [dict keys $pins] {
            if {$p ni $order} { error "instance $name connects pin $p that $master's CDL does not have" }
        }
        append out "X$name [join $nets { }] $master\n"
    }
    append out ".ENDS\n"
    return $out
}

# ---- simulation trace ---------------------------------------------------------------------------------------------
# Trace lines written by the testbench of block/design.tcl:
#   V <time> <port> <0|1|x|z>   a value of a port at that time (time in ps, non-decreasing)
#   PHASE <n> DATA|NULL         the testbench starts cycle n's DATA or NULL wave
#   STUCK <n> DATA|NULL         the outputs did not reach the phase's values within the testbench's step budget
#   END <cycles>                the testbench finished
# D: the design (block/design.tcl): bits {{name {rail ...}} ...}, outputs {{port polarity group value} ...}, fns.
# Rules: before the first PHASE line the testbench sets the inputs to 0 and the outputs settle (no check); at the first
# PHASE every input is 0 and every output at its NULL level (polarity 1: 0, polarity 0: 1). From then on every value
# is 0 or 1; input rails rise only in DATA waves and fall only in NULL waves, and never both rails of a bit are 1.
# An output moves to its DATA level only in a DATA wave, when every bit has a rail at 1 (complete DATA), strictly after
# the last input changed, and for a rail of a dual-rail output only when the rail is the group's function of the bit
# values (fns: 1 when at least m of the bits are 1) while the group's other rail is 0; it moves to its NULL level only
# in a NULL wave, when every input is 0, strictly after the last input changed. Every cycle moves each completion or
# acknowledge output once each way and one rail of each output group once each way; the count of cycles is the
# numbers' count.
proc ::ixthal::block::sim_check {text cycles D} {
    set res [dict create ok 0 reason "" moves {} cycles 0 ones {}]
    set ins {}; set bitof [dict create]; set railval [dict create]
    foreach b [dict get $D bits] {
        lassign $b name rails
        foreach r $rails v [expr {[llength $rails] == 2 ? {1 0} : {1}}] {
            lappend ins $r; dict set bitof $r $name; dict set railval $r $v
        }
    }
    set outs [dict create]
    foreach o [dict get $D outputs] { dict set outs [lindex $o 0] [lrange $o 1 end] }
    set fns [dict get $D fns]
    foreach s [concat $ins [dict keys $outs]] { set val($s) x; set at($s) -1; set moves($s) 0 }
    set ones [dict create]
    dict for {g f} $fns { dict set ones $g 0 }
    set tprev -1; set phases {}; set endn ""; set started 0
    set ln 0
    foreach line [split $text \n] {
        incr ln
        set t [string trim $line]
        if {$t eq ""} continue
        if {$endn ne ""} { dict set res reason "line $ln after END: $t"; return $res }
        if {[regexp {^V (\d+) (\S+) ([01xz])$} $t -> tm s v]} {
            if {$s ni $ins && ![dict exists $outs $s]} { dict set res reason "line $ln names no port: $t"; return $res }
            if {$tm < $tprev} { dict set res reason "time goes back at line $ln"; return $res }
            set tprev $tm
            if {!$started} {
                # before the first wave: the testbench sets every input to 0 and lets the outputs settle
                set val($s) $v; set at($s) $tm
                continue
            }
            if {$v ni {0 1}} { dict set res reason "$s is $v at $tm ps"; return $res }
            if {$v eq $val($s)} continue
            set w [lindex $phases end 1]
            if {$s in $ins} {
                # four-phase stimulus: inputs rise only in a DATA wave and fall only in a NULL wave
                if {($v && $w ne "DATA") || (!$v && $w ne "NULL")} {
                    dict set res reason "input $s went to $v at $tm ps in a $w wave"; return $res
                }
                set val($s) $v; set at($s) $tm
                if {$v} {
                    set n 0
                    foreach r $ins { if {[dict get $bitof $r] eq [dict get $bitof $s] && $val($r) eq "1"} { incr n } }
                    if {$n > 1} { dict set res reason "both rails of bit [dict get $bitof $s] are 1 at $tm ps"; return $res }
                }
                continue
            }
            lassign [dict get $outs $s] pol g rv
            set todata [expr {$v == $pol}]
            set how "[expr {$v ? {rose} : {fell}}] at $tm ps"
            if {$todata != ($w eq "DATA")} { dict set res reason "$s $how in a $w wave"; return $res }
            # the bits' values and completeness
            set bv [dict create]
            foreach r $ins { if {$val($r) eq "1"} { dict set bv [dict get $bitof $r] [dict get $railval $r] } }
            foreach b [dict get $D bits] {
                set bn [lindex $b 0]
                if {$todata && ![dict exists $bv $bn]} { dict set res reason "$s $how while bit $bn was NULL"; return $res }
            }
            foreach r $ins {
                if {!$todata && $val($r) ne "0"} { dict set res reason "$s $how while $r was $val($r)"; return $res }
                if {$at($r) >= $tm} { dict set res reason "$s $how, not after $r changed ($at($r) ps)"; return $res }
            }
            if {$g ne "" && $todata} {
                lassign [dict get $fns $g] m fbits
                set n 0
                foreach fb $fbits { if {[dict get $bv $fb] == 1} { incr n } }
                set want [expr {$n >= $m ? 1 : 0}]
                if {$rv != $want} {
                    set vs [join [lmap fb $fbits {string cat $fb= [dict get $bv $fb]}] { }]
                    dict set res reason "$s (rail $rv of $g) $how with $vs: $g is $want"; return $res
                }
                foreach o [dict keys $outs] {
                    if {$o ne $s && [lindex [dict get $outs $o] 1] eq $g && $val($o) eq "1"} {
                        dict set res reason "$s $how while $o (the other rail of $g) was 1"; return $res
                    }
                }
                if {$rv == 1} { dict incr ones $g }
            }
            incr moves($s)
            set val($s) $v; set at($s) $tm
        } elseif {[regexp {^PHASE (\d+) (DATA|NULL)$} $t -> n w]} {
            if {!$started} {
                foreach s $ins {
                    if {$val($s) ne "0"} { dict set res reason "input $s is $val($s), not 0, when the first wave starts"; return $res }
                }
                dict for {s o} $outs {
                    set null [expr {1 - [lindex $o 0]}]
                    if {$val($s) ne $null} { dict set res reason "$s is $val($s), not $null (NULL), when the first wave starts"; return $res }
                }
                set started 1
            }
            lappend phases [list $n $w]
        } elseif {[regexp {^STUCK (\d+) (\S+)$} $t -> n w]} {
            dict set res reason "the outputs did not follow the $w wave of cycle $n"; return $res
        } elseif {[regexp {^END (\d+)$} $t -> endn]} {
        } else {
            dict set res reason "line $ln not understood: $t"; return $res
        }
    }
    set mv {}
    dict for {s o} $outs { lappend mv $s $moves($s) }
    dict set res moves $mv
    dict set res ones $ones
    if {$endn eq ""} { dict set res reason "no END line: the testbench did not finish"; return $res }
    # phases must be 1 DATA, 1 NULL, 2 DATA, ...
    set k 0
    foreach p $phases {
        set n [expr {$k / 2 + 1}]; set w [expr {$k % 2 ? "NULL" : "DATA"}]
        if {$p ne [list $n $w]} { dict set res reason "phase [join $p] out of order (expected $n $w)"; return $res }
        incr k
    }
    set ncyc [expr {[llength $phases] / 2}]
    dict set res cycles $ncyc
    if {$endn != $cycles || $ncyc != $cycles || [llength $phases] != 2 * $cycles} {
        dict set res reason "$ncyc cycles run (END $endn), numbers ask for $cycles"; return $res
    }
    set gm [dict create]
    dict for {s o} $outs {
        set g [lindex $o 1]
        if {$g eq ""} {
            if {$moves($s) != 2 * $cycles} { dict set res reason "$s moved $moves($s) times in $cycles cycles"; return $res }
        } else {
            dict incr gm $g $moves($s)
        }
    }
    dict for {g n} $gm {
        if {$n != 2 * $cycles} { dict set res reason "the rails of $g moved $n times in $cycles cycles"; return $res }
    }
    dict set res ok 1
    return $res
}

# ---- build stages ----------------------------------------------------------------------------------------------
# The block's build stages, in order, and the words a gate uses for each.
proc ::ixthal::block::stages {} { return {pnr place-and-route merge merge} }

# What stage pnr or merge writes into the output folder, with what every later step writes (their inputs are
# gone once the stage runs again). Named one by one: the output folder also holds other runs' folders.
proc ::ixthal::block::stage_outputs {out top stage} {
    set merge [list $top.gds $top.cdl merge.log merge.done merge.failed drc lvs]
    set after [list $top.sdc sim xcheck]
    switch -- $stage {
        pnr {
            set names [list $top.v tech_site.lef $top.def $top.odb ${top}_routed.v ${top}_routed_pg.v drt.rpt pnr.log \
                           pnr.done pnr.failed {*}$merge {*}$after]
            foreach f [glob -nocomplain -directory $out -tails ${top}_*.spef sta_*.log] { lappend names $f }
        }
        merge { set names $merge }
        default { error "no block stage $stage" }
    }
    return [lmap n [lsort -unique $names] {file join $out $n}]
}

proc ::ixthal::block::stage_start {out top stage} {
    file mkdir $out
    foreach f [stage_outputs $out $top $stage] { file delete -force $f }
}

# After a stage: its stamp on success (err ""); on failure what it wrote is deleted (its log is kept) and the
# error recorded.
proc ::ixthal::block::stage_end {out top stage err} {
    if {$err eq ""} {
        writef [file join $out $stage.done] "$stage finished [clock format [clock seconds] -gmt 1]\n"
        return
    }
    foreach f [stage_outputs $out $top $stage] {
        if {[file tail $f] ne "$stage.log"} { file delete -force $f }
    }
    writef [file join $out $stage.failed] "[string map {"\n" " | "} $err]\n"
}

# "" when every stage of stages finished, else the first one's failure: "<stage words> failed: <its error>",
# or "<stage words> has not finished (no <stamp>)" when neither stamp is there.
proc ::ixthal::block::stage_error {out stages} {
    set words [stages]
    foreach st $stages {
        if {![dict exists $words $st]} { error "no block stage $st" }
        set w [dict get $words $st]
        set failed [file join $out $st.failed]
        if {[file exists $failed]} {
            set e [string trim [readf $failed]]
            return "$w failed: [expr {$e eq "" ? "no error recorded" : $e}]"
        }
        if {![file exists [file join $out $st.done]]} {
            return "$w has not finished (no [file join $out $st.done])"
        }
    }
    return ""
}

# Runs a tool with its output in logfile and the given environment variables set for the run only.
# Returns the exit code (or killed:SIGNAL); a tool that cannot be started is an error.
proc ::ixthal::block::run {logfile cmd {envset {}}} {
    file mkdir [file dirname $logfile]
    # set the run's variables one by one and put each back afterwards (unsetting the whole env array would
    # cut Tcl's link to the process environment)
    set saved {}
    foreach {k v} $envset {
        lappend saved $k [expr {[info exists ::env($k)] ? [list 1 $::env($k)] : [list 0 ""]}]
        set ::env($k) $v
    }
    set rc 0
    set err [catch {exec -ignorestderr {*}$cmd >& $logfile} msg opts]
    foreach {k was} $saved {
        if {[lindex $was 0]} { set ::env($k) [lindex $was 1] } else { unset -nocomplain ::env($k) }
    }
    if {$err} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set rc [lindex $ec 2]
        } elseif {[lindex $ec 0] eq "CHILDKILLED"} { set rc "killed:[lindex $ec 2]"
        } else { error "cannot run [lindex $cmd 0]: $msg" }
    }
    return $rc
}

# Whole-file read (a missing file is an error) and write (making the folder).
proc ::ixthal::block::readf {path} {
    if {![file readable $path]} { error "missing file $path" }
    set f [open $path r]; set t [read $f]; close $f
    return $t
}
proc ::ixthal::block::writef {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}
