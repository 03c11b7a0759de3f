// Written by make verilog (char/verilog.tcl) from lib/epochsync_typ_1p20V_25C.lib; edit char/ instead.
// Inverter, one unit of drive.
`timescale 1ns/1ps
module ep_inv_x1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;

  // Delays at an input slew of 0.0966 ns and a load of 0.006 pF
  specify
    (A => Y) = (0.067, 0.063);
  endspecify
endmodule
