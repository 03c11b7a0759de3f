// Yosys gate cells onto the epochsync logic cells, for netlists that abc -g NAND left.
module \$_NAND_ (input A, input B, output Y);
  ep_nand2_x1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

module \$_NOT_ (input A, output Y);
  ep_inv_x1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
