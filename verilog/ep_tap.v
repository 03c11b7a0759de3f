// Written by make verilog (char/verilog.tcl) from lib/epochsync_typ_1p20V_25C.lib; edit char/ instead.
// Well tie and row end, with no logic.
`timescale 1ns/1ps
module ep_tap ();
endmodule
