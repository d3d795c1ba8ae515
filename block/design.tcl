# design.tcl - the block's netlist generator: which cells the block uses, its structural Verilog and its Icarus
# testbench, all from netlist/cells.json (pure procedures, no tool runs; no cell is named here).
# Used by block/block.tcl, block/xcheck.tcl and tests/unit/block_design.test.
#
# API (namespace ::ixthal::blockgen):
#   models cj                -> dict cell -> {kind threshold|inverter inputs {..} output Y m M weights {..}}: every
#                               cell of the cells.json dict cj with "characterise": true that is not a fill cell;
#                               error on a cell whose function the generator does not know
#   roles models             -> dict celem <cell> or2 <cell|""> maj {<cell> ...} inv {<cell> ...} extra {<cell> ...}
#   design cj top            -> dict top mode bits inputs outputs insts wires masters roles verilog (see below)
#   testbench D              -> Icarus testbench text for design D (trace format: ::ixthal::block::sim_check)
#
# The block (an NCL stage a library user would recognise), by the roles of the characterised cells, each picked by its
# function (cells sorted by name; the first of a role takes it):
#   celem  the threshold cell with m = n = 2, unit weights (the C-element): the completion tree and the output gates.
#          Required: without it there is no block.
#   or2    the threshold cell with m = 1, n = 2, unit weights (OR of two rails). When there is one, the inputs are three
#          dual-rail bits a, b, c (rails a1 a0, ...), each bit's completion t_<bit> = or2(rail1, rail0). When there is
#          none, the inputs are four single-rail request lines a, b, c, d and each line is its own completion.
#   maj    threshold cells with m = 2, n = 3, unit weights (2 of 3), used only with dual-rail inputs: the carry rails
#          of a full adder, cr1 = maj(a1, b1, c1) with the first, cr0 = maj(a0, b0, c0) with the second (the first
#          again when there is one). Each rail is gated by the input completion, co1 = celem(cr1, tin),
#          co0 = celem(cr0, tin), so that the carry changes only after complete inputs, and the block's completion is
#          done = or2(co1, co0). Without a 2-of-3 cell there is no carry and done = tin.
#   inv    cells of kind inverter: the acknowledge, ko = inv(done) (the first; each further one drives ko_<n>).
#   extra  every other characterised cell (any threshold function): its inputs take the bit completions (the request
#          lines without or2) in turn, so that it rises in every DATA wave and falls in every NULL wave; its output
#          joins the completion tree.
# tin is a balanced tree of C-elements over the bit completions and the extra cells' outputs (pairs level by level;
# an odd one passes up). Every characterised cell therefore has at least one instance.
#
# Design dict D: top; mode dual|single; bits {{name {rail ...}} ...} (dual: rail1 then rail0); inputs (ports);
# outputs {{port polarity group value} ...}: polarity 1 = rises in a DATA wave (done, carry rails), 0 = falls in it
# (ko); group "" for a completion or acknowledge, else the dual-rail output it is a rail of, value its rail (1 or 0);
# fns: dict group -> {m bits}: the group is 1 when at least m of the bits are 1; insts {{name master {pin net ...}}
# ...}; wires; masters (cells instantiated, sorted); roles (roles result); verilog.

namespace eval ::ixthal::blockgen {}

proc ::ixthal::blockgen::models {cj} {
    if {![dict exists $cj cells]} { error "cells.json has no cells" }
    set out [dict create]
    foreach name [lsort [dict keys [dict get $cj cells]]] {
        set d [dict get $cj cells $name]
        if {![dict exists $d kind]} { error "cell $name has no kind" }
        set kind [dict get $d kind]
        if {$kind eq "fill"} continue
        if {![dict exists $d characterise] || [dict get $d characterise] ne "true"} continue
        if {![dict exists $d inputs] || ![dict exists $d output]} { error "cell $name has no inputs or output" }
        set ins [dict get $d inputs]
        if {$kind eq "inverter"} {
            if {[llength $ins] != 1} { error "inverter $name has [llength $ins] inputs" }
            dict set out $name [dict create kind inverter inputs $ins output [dict get $d output] m 1 weights {1}]
        } elseif {[dict exists $d m] && [dict exists $d weights]} {
            set w [dict get $d weights]
            if {[llength $w] != [llength $ins]} { error "cell $name has [llength $ins] inputs and [llength $w] weights" }
            set m [dict get $d m]
            if {![string is integer -strict $m] || $m < 1} { error "cell $name has threshold '$m'" }
            set sum 0
            foreach x $w {
                if {![string is integer -strict $x] || $x < 1} { error "cell $name has weight '$x'" }
                incr sum $x
            }
            if {$sum < $m} { error "cell $name never reaches its threshold $m (weights $w)" }
            dict set out $name [dict create kind threshold inputs $ins output [dict get $d output] m $m weights $w]
        } else {
            error "cell $name of kind $kind: the block generator knows threshold functions (m, weights) and inverters"
        }
    }
    return $out
}

proc ::ixthal::blockgen::is_th {c n m} {
    expr {[dict get $c kind] eq "threshold" && [llength [dict get $c inputs]] == $n && [dict get $c m] == $m
          && [lsort -unique [dict get $c weights]] eq {1}}
}

proc ::ixthal::blockgen::roles {models} {
    set celem ""; set or2 ""; set maj {}; set inv {}; set extra {}
    foreach name [lsort [dict keys $models]] {
        set c [dict get $models $name]
        if {[dict get $c kind] eq "inverter"} { lappend inv $name; continue }
        if {$celem eq "" && [is_th $c 2 2]} { set celem $name; continue }
        if {$or2 eq "" && [is_th $c 2 1]} { set or2 $name; continue }
        if {[llength $maj] < 2 && [is_th $c 3 2]} { lappend maj $name; continue }
        lappend extra $name
    }
    if {$celem eq ""} { error "no characterised C-element (a threshold cell with m = n = 2 and unit weights): no block" }
    # without dual-rail inputs the 2-of-3 cells have no carry to compute: they join as extra cells
    if {$or2 eq "" && [llength $maj]} { set extra [lsort [concat $extra $maj]]; set maj {} }
    return [dict create celem $celem or2 $or2 maj $maj inv $inv extra $extra]
}

proc ::ixthal::blockgen::inst {name master models ins out} {
    set c [dict get $models $master]
    set pins [dict create]
    foreach p [dict get $c inputs] n $ins {
        if {$n eq ""} { error "instance $name: no net for input $p" }
        dict set pins $p $n
    }
    if {[llength $ins] != [llength [dict get $c inputs]]} { error "instance $name: [llength $ins] nets for [llength [dict get $c inputs]] inputs" }
    dict set pins [dict get $c output] $out
    return [list $name $master $pins]
}

proc ::ixthal::blockgen::design {cj top} {
    set models [models $cj]
    set R [roles $models]
    set celem [dict get $R celem]; set or2 [dict get $R or2]
    set insts {}; set wires {}; set bits {}; set inputs {}; set outputs {}; set fns [dict create]
    set terms {}
    if {$or2 ne ""} {
        set mode dual
        foreach b {a b c} {
            lappend bits [list $b [list ${b}1 ${b}0]]
            lappend inputs ${b}1 ${b}0
            lappend insts [inst u_t_$b $or2 $models [list ${b}1 ${b}0] t_$b]
            lappend wires t_$b
            lappend terms t_$b
        }
    } else {
        set mode single
        foreach b {a b c d} { lappend bits [list $b [list $b]]; lappend inputs $b; lappend terms $b }
    }
    set sources $terms
    foreach x [dict get $R extra] {
        set n [llength [dict get $models $x inputs]]
        set ins {}
        for {set k 0} {$k < $n} {incr k} { lappend ins [lindex $sources [expr {$k % [llength $sources]}]] }
        set net x_[string tolower $x]
        lappend insts [inst u_x_[string tolower $x] $x $models $ins $net]
        lappend wires $net
        lappend terms $net
    }
    set maj [dict get $R maj]
    set root [expr {[llength $maj] ? "tin" : "done"}]
    # balanced tree of C-elements over the terms
    set level $terms
    set k 0
    while {[llength $level] > 1} {
        set next {}
        for {set i 0} {$i + 1 < [llength $level]} {incr i 2} {
            incr k
            set last [expr {[llength $level] == 2}]
            set net [expr {$last ? $root : "c_$k"}]
            lappend insts [inst u_c$k $celem $models [lrange $level $i $i+1] $net]
            if {!$last} { lappend wires $net }
            lappend next $net
        }
        if {[llength $level] % 2} { lappend next [lindex $level end] }
        set level $next
    }
    if {[lindex $level 0] ne $root} { error "the completion tree has one term: no C-element" }
    if {[llength $maj]} {
        lappend wires tin
        set m1 [lindex $maj 0]
        set m0 [lindex $maj end]
        lappend insts [inst u_cr1 $m1 $models {a1 b1 c1} cr1]
        lappend insts [inst u_cr0 $m0 $models {a0 b0 c0} cr0]
        lappend insts [inst u_co1 $celem $models {cr1 tin} co1]
        lappend insts [inst u_co0 $celem $models {cr0 tin} co0]
        lappend insts [inst u_done $or2 $models {co1 co0} done]
        lappend wires cr1 cr0
        lappend outputs {co1 1 co 1} {co0 1 co 0}
        dict set fns co [list 2 {a b c}]
    }
    lappend outputs {done 1 {} {}}
    set k 0
    foreach v [dict get $R inv] {
        set port [expr {$k ? "ko_$k" : "ko"}]
        lappend insts [inst u_[string tolower $port] $v $models {done} $port]
        lappend outputs [list $port 0 {} {}]
        incr k
    }
    set masters [lsort -unique [lmap i $insts {lindex $i 1}]]
    foreach c [dict keys $models] { if {$c ni $masters} { error "cell $c has no instance in the block" } }
    set D [dict create top $top mode $mode bits $bits inputs $inputs outputs $outputs fns $fns insts $insts \
               wires $wires masters $masters roles $R models $models]
    dict set D verilog [verilog $D]
    return $D
}

proc ::ixthal::blockgen::describe {D} {
    set R [dict get $D roles]
    set t "C-element [dict get $R celem]"
    if {[dict get $R or2] ne ""} { append t ", bit completion [dict get $R or2]" }
    if {[llength [dict get $R maj]]} { append t ", carry rails [join [dict get $R maj] /]" }
    if {[llength [dict get $R inv]]} { append t ", acknowledge [join [dict get $R inv] /]" }
    if {[llength [dict get $R extra]]} { append t ", in the completion tree [join [dict get $R extra] /]" }
    return $t
}

proc ::ixthal::blockgen::verilog {D} {
    set top [dict get $D top]
    set outs [lmap o [dict get $D outputs] {lindex $o 0}]
    set t "// $top: NCL stage written by block/design.tcl from netlist/cells.json (the characterised cells);\n"
    if {[dict get $D mode] eq "dual"} {
        append t "// inputs: dual-rail bits [join [lmap b [dict get $D bits] {lindex $b 0}] {, }] (rail 1, rail 0).\n"
    } else {
        append t "// inputs: single-rail request lines [join [dict get $D inputs] {, }] (no OR cell for dual-rail completion).\n"
    }
    append t "// [describe $D].\n"
    append t "module $top ([join [concat [dict get $D inputs] $outs] {, }]);\n"
    append t "  input  [join [dict get $D inputs] {, }];\n"
    append t "  output [join $outs {, }];\n"
    if {[llength [dict get $D wires]]} { append t "  wire   [join [dict get $D wires] {, }];\n" }
    append t "\n"
    foreach i [dict get $D insts] {
        lassign $i name master pins
        set conns {}
        dict for {p n} $pins { lappend conns ".$p\($n\)" }
        append t "  $master $name ([join $conns {, }]);\n"
    }
    append t "endmodule\n"
    return $t
}

# The testbench: four-phase NCL stimulus with $random on the fixed seed SEED. Each DATA wave gives every bit a random
# value (dual rail: rail 1 or rail 0 rises; single rail: the line rises) in a random order with random gaps of 0 to
# GAP_MAX_PS, then waits until every output shows DATA (done 1, ko 0, one rail of each output group 1); each NULL wave
# lowers the raised rails in a new random order and waits until every output shows NULL. The waits are counts of
# WAIT_STEP_PS steps. Trace lines: V <ps> <port> <value>, PHASE <n> DATA|NULL, STUCK <n> DATA|NULL, END <cycles>.
proc ::ixthal::blockgen::testbench {D} {
    set top [dict get $D top]
    set ins [dict get $D inputs]
    set outs [lmap o [dict get $D outputs] {lindex $o 0}]
    set nb [llength [dict get $D bits]]
    set dual [expr {[dict get $D mode] eq "dual"}]
    set t "// Icarus testbench of $top, written by block/design.tcl (run by block/block.tcl sim).\n"
    append t "`timescale 1ps/1ps\n`ifndef SEED\n  `define SEED 1\n`endif\n`ifndef CYCLES\n  `define CYCLES 50\n`endif\n"
    append t "module tb;\n  localparam integer GAP_MAX_PS = 400;\n  localparam integer WAIT_STEP_PS = 10;\n"
    append t "  localparam integer WAIT_STEPS = 2000;\n  localparam integer NB = $nb;\n"
    append t "  reg [join $ins {, }];\n  wire [join $outs {, }];\n"
    append t "  $top dut ([join [lmap p [concat $ins $outs] {string cat .$p ( $p )}] {, }]);\n"
    append t "  integer fd, seed, cyc, tmp;\n  integer order \[0:NB-1\];\n  reg val \[0:NB-1\];\n  reg \[8*256-1:0\] tracefile;\n"
    foreach p [concat $ins $outs] { append t "  always @($p) \$fdisplay(fd, \"V %0t $p %b\", \$time, $p);\n" }
    # DATA and NULL conditions of the outputs
    set dc {}; set nc {}
    set groups [dict create]
    foreach o [dict get $D outputs] {
        lassign $o p pol g v
        if {$g eq ""} {
            lappend dc "$p === 1'b$pol"; lappend nc "$p === 1'b[expr {1 - $pol}]"
        } else {
            dict lappend groups $g $p
            lappend nc "$p === 1'b0"
        }
    }
    dict for {g ps} $groups { lappend dc "([join $ps { | }]) === 1'b1" }
    append t "  function automatic reg is_data(input reg d); is_data = [join $dc { && }]; endfunction\n"
    append t "  function automatic reg is_null(input reg d); is_null = [join $nc { && }]; endfunction\n"
    append t "  task automatic set_bit(input integer idx, input reg v, input reg on);\n    case (idx)\n"
    set k 0
    foreach b [dict get $D bits] {
        lassign $b name rails
        if {$dual} {
            append t "      $k: if (v) [lindex $rails 0] = on; else [lindex $rails 1] = on;\n"
        } else {
            append t "      $k: [lindex $rails 0] = on;\n"
        }
        incr k
    }
    append t "    endcase\n  endtask\n"
    append t "  task automatic wave(input reg on);\n    integer i, r, g;\n    begin\n"
    append t "      for (i = 0; i < NB; i = i + 1) order\[i\] = i;\n"
    append t "      for (i = NB - 1; i > 0; i = i - 1) begin\n        r = \$unsigned(\$random(seed)) % (i + 1);\n"
    append t "        tmp = order\[i\]; order\[i\] = order\[r\]; order\[r\] = tmp;\n      end\n"
    if {$dual} {
        append t "      if (on) for (i = 0; i < NB; i = i + 1) val\[i\] = \$unsigned(\$random(seed)) % 2;\n"
    } else {
        append t "      for (i = 0; i < NB; i = i + 1) val\[i\] = 1'b1;\n"
    }
    append t "      for (i = 0; i < NB; i = i + 1) begin\n        g = \$unsigned(\$random(seed)) % (GAP_MAX_PS + 1);\n"
    append t "        #(g);\n        set_bit(order\[i\], val\[order\[i\]\], on);\n      end\n    end\n  endtask\n"
    append t "  task automatic wait_out(input reg data, input integer cycle, input \[8*4-1:0\] name);\n    integer s;\n"
    append t "    begin\n      s = 0;\n      while ((data ? !is_data(0) : !is_null(0)) && s < WAIT_STEPS) begin\n"
    append t "        #(WAIT_STEP_PS);\n        s = s + 1;\n      end\n"
    append t "      if (data ? !is_data(0) : !is_null(0)) \$fdisplay(fd, \"STUCK %0d %0s\", cycle, name);\n"
    append t "      #1;\n    end\n  endtask\n"
    append t "  initial begin\n    if (!\$value\$plusargs(\"trace=%s\", tracefile)) tracefile = \"tb.trace\";\n"
    append t "    fd = \$fopen(tracefile, \"w\");\n    seed = `SEED;\n"
    foreach p $ins { append t "    $p = 0;\n" }
    append t "    wait_out(1'b0, 0, \"INIT\");\n    #(GAP_MAX_PS);\n"
    # every port's value before the first wave (the always blocks print changes only)
    foreach p [concat $ins $outs] { append t "    \$fdisplay(fd, \"V %0t $p %b\", \$time, $p);\n" }
    append t "    for (cyc = 1; cyc <= `CYCLES; cyc = cyc + 1) begin\n"
    append t "      \$fdisplay(fd, \"PHASE %0d DATA\", cyc);\n      wave(1'b1);\n      wait_out(1'b1, cyc, \"DATA\");\n"
    append t "      \$fdisplay(fd, \"PHASE %0d NULL\", cyc);\n      wave(1'b0);\n      wait_out(1'b0, cyc, \"NULL\");\n"
    append t "    end\n    #(GAP_MAX_PS);\n    \$fdisplay(fd, \"END %0d\", `CYCLES);\n    \$fclose(fd);\n    \$finish;\n  end\nendmodule\n"
    return $t
}
