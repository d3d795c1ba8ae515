// Ixthal FILL_1: fill cell, no logic. Written by views/verilog.tcl; do not edit.
// No ports: the block netlist instantiates fill cells with no connections, the kit's own
// sg13g2_fill_1 model has none either, and a cell without logic needs no supply in simulation.
`timescale 1ns/1ps
`celldefine
module FILL_1 ();
endmodule
`endcelldefine
