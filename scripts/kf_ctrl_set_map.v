// preset flops become a reset flop that stores the complement and drives Q from Q_N
module \$_DFF_PN1_ (input D, input C, input R, output Q);
  wire stored;

  \$_NOT_ invert (.A(D), .Y(stored));
  sg13g2_dfrbp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(stored), .RESET_B(R), .Q(), .Q_N(Q));
endmodule
