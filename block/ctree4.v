// ixthal_ctree4: 4-input NCL completion tree, z = C(C(a,b), C(c,d)), built from three TH22 cells.
// Structural netlist read by block/pnr.tcl (OpenROAD). The module name is numbers.json block.name;
// block/block.tcl checks that they agree before any run.
module ixthal_ctree4 (a, b, c, d, z);
  input  a, b, c, d;
  output z;
  wire   ab, cd;

  TH22 u_ab (.A(a),  .B(b),  .Z(ab));
  TH22 u_cd (.A(c),  .B(d),  .Z(cd));
  TH22 u_z  (.A(ab), .B(cd), .Z(z));
endmodule
