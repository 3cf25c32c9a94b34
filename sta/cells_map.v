// abc -g NAND leaves two-input NANDs, inverters and buffers; the libraries hold no two-input gate

module \$_NAND_ (input A, input B, output Y);
  sky130_fd_sc_hd__nand3_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .C(1'b1), .Y(Y));
endmodule

module \$_NOT_ (input A, output Y);
  sky130_fd_sc_hd__inv_2 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

module \$_BUF_ (input A, output Y);
  wire inverted;
  sky130_fd_sc_hd__inv_2 first (.A(A), .Y(inverted));
  sky130_fd_sc_hd__inv_2 second (.A(inverted), .Y(Y));
endmodule
