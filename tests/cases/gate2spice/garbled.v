module bad(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__inv_1 _0_ (.A(a), .Y(y)
endmodule
