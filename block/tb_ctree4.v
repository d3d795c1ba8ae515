// tb_ctree4.v - Icarus testbench of the routed completion tree (run by block/block.tcl sim).
//
//   iverilog -g2012 -gspecify -DBLOCK_TOP=<top> -DSEED=<seed> -DCYCLES=<n> -o tb.vvp \
//            block/tb_ctree4.v <routed netlist> cells/TH22/TH22.v
//   vvp -n tb.vvp +trace=<file>
//
// Four-phase NCL stimulus: each cycle raises a, b, c, d one at a time in a random order with random gaps (the
// DATA wave), waits for z to rise, then lowers them in a new random order with random gaps (the NULL wave) and
// waits for z to fall. Order and gaps come from $random with the fixed seed SEED (numbers.json block.seed).
// Gaps run from 0 to GAP_MAX_PS, so inputs arrive both closer together and further apart than a cell delay.
// The wait for z is a count of WAIT_STEP_PS steps (WAIT_STEPS of them), not a time-out in seconds.
// The trace (read by ::ixthal::block::sim_check) has one line per value change:
//   V <time ps> <a|b|c|d|z> <value>,  PHASE <n> DATA|NULL,  STUCK <n> DATA|NULL,  END <cycles>
`timescale 1ps/1ps
`ifndef BLOCK_TOP
  `define BLOCK_TOP ixthal_ctree4
`endif
`ifndef SEED
  `define SEED 1
`endif
`ifndef CYCLES
  `define CYCLES 50
`endif

module tb;
  localparam integer GAP_MAX_PS   = 400;
  localparam integer WAIT_STEP_PS = 10;
  localparam integer WAIT_STEPS   = 2000;

  reg a, b, c, d;
  wire z;
  `BLOCK_TOP dut (.a(a), .b(b), .c(c), .d(d), .z(z));

  integer fd, seed, cyc, k, j, tmp, n;
  integer order [0:3];
  reg [8*256-1:0] tracefile;

  always @(a) $fdisplay(fd, "V %0t a %b", $time, a);
  always @(b) $fdisplay(fd, "V %0t b %b", $time, b);
  always @(c) $fdisplay(fd, "V %0t c %b", $time, c);
  always @(d) $fdisplay(fd, "V %0t d %b", $time, d);
  always @(z) $fdisplay(fd, "V %0t z %b", $time, z);

  task automatic set_input(input integer idx, input reg v);
    case (idx)
      0: a = v;
      1: b = v;
      2: c = v;
      3: d = v;
    endcase
  endtask

  // one wave: every input to v in a shuffled order (Fisher-Yates on $random), a random gap before each
  task automatic wave(input reg v);
    integer i, r, g;
    begin
      for (i = 0; i < 4; i = i + 1) order[i] = i;
      for (i = 3; i > 0; i = i - 1) begin
        r = $unsigned($random(seed)) % (i + 1);
        tmp = order[i]; order[i] = order[r]; order[r] = tmp;
      end
      for (i = 0; i < 4; i = i + 1) begin
        g = $unsigned($random(seed)) % (GAP_MAX_PS + 1);
        #(g);
        set_input(order[i], v);
      end
    end
  endtask

  task automatic wait_z(input reg v, input integer cycle, input [8*4-1:0] name);
    integer s;
    begin
      s = 0;
      while (z !== v && s < WAIT_STEPS) begin
        #(WAIT_STEP_PS);
        s = s + 1;
      end
      if (z !== v) $fdisplay(fd, "STUCK %0d %0s", cycle, name);
      #1;  // let the trace line of z's change (same time step) come before the next PHASE line
    end
  endtask

  initial begin
    if (!$value$plusargs("trace=%s", tracefile)) tracefile = "tb_ctree4.trace";
    fd = $fopen(tracefile, "w");
    seed = `SEED;
    a = 0; b = 0; c = 0; d = 0;
    #0 $fdisplay(fd, "V %0t a %b\nV %0t b %b\nV %0t c %b\nV %0t d %b", $time, a, $time, b, $time, c, $time, d);
    wait_z(1'b0, 0, "INIT");
    $fdisplay(fd, "V %0t z %b", $time, z);
    #(GAP_MAX_PS);
    for (cyc = 1; cyc <= `CYCLES; cyc = cyc + 1) begin
      $fdisplay(fd, "PHASE %0d DATA", cyc);
      wave(1'b1);
      wait_z(1'b1, cyc, "DATA");
      $fdisplay(fd, "PHASE %0d NULL", cyc);
      wave(1'b0);
      wait_z(1'b0, cyc, "NULL");
    end
    #(GAP_MAX_PS);
    $fdisplay(fd, "END %0d", `CYCLES);
    $fclose(fd);
    $finish;
  end
endmodule
