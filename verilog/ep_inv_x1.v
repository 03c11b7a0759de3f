// Inverter, one unit of drive.
`timescale 1ns/1ps
module ep_inv_x1 (A, Y);
  input A;
  output Y;
  not (Y, A);
endmodule
