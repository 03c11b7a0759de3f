// Two-input NAND, one unit of drive.
`timescale 1ns/1ps
module ep_nand2_x1 (A, B, Y);
  input A;
  input B;
  output Y;
  nand (Y, A, B);
endmodule
