// Written by make verilog (char/verilog.tcl) from lib/epochsync_typ_1p20V_25C.lib; edit char/ instead.
// Two-input NAND, one unit of drive.
`timescale 1ns/1ps
module ep_nand2_x1 (A, B, Y);
  input A;
  input B;
  output Y;
  assign Y = ~(A&B);

  // Delays at an input slew of 0.0966 ns and a load of 0.006 pF
  specify
    (A => Y) = (0.092, 0.081);
    (B => Y) = (0.086, 0.078);
  endspecify
endmodule
