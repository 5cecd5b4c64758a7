module bad(a, y, z);
  input a;
  output y;
  output z;
  sky130_fd_sc_hd__inv_1 _0_ (.A(a), .Y(y));
endmodule
