// TH22 stand-in for tests: an OR (rises early) with path delays.
`timescale 1ns/1ps
module TH22 (A, B, Z);
  input A, B; output Z;
  reg q;
  initial q = 1'b0;
  always @(A or B) q = A | B;
  buf (Z, q);
  specify
    (A => Z) = (0.120, 0.150);
    (B => Z) = (0.125, 0.155);
  endspecify
endmodule
