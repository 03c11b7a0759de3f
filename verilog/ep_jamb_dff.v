// Written by make verilog (char/verilog.tcl) from lib/epochsync_typ_1p20V_25C.lib; edit char/ instead.
// Rising-edge D flip-flop with a jamb-latch master.
`timescale 1ns/1ps
module ep_jamb_dff (D, CK, Q);
  input D;
  input CK;
  output Q;
  reg IQ;
  reg notifier;

  always @(posedge CK) IQ <= D;
  always @(notifier) IQ <= 1'bx;
  assign Q = IQ;

  // CK to Q at a clock slew of 0.0966 ns and a load of 0.006 pF
  // Setup and hold at a data slew of 0.3294 ns and a clock slew of 0.3294 ns
  specify
    (posedge CK => (Q +: D)) = (0.236, 0.261);
    $setuphold(posedge CK, D, 0.224, -0.190, notifier);
  endspecify
endmodule
