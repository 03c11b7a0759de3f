// Well tie and row end, with no logic.
`timescale 1ns/1ps
module ep_tap ();
endmodule
