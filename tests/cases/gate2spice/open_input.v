module bad(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__nand2_1 _0_ (.A(a), .B(), .Y(y));
endmodule
