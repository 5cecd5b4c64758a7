module alias(a, b, y, z, w, one, zero, q);
  input a;
  input b;
  output y;
  output z;
  output [1:0] w;
  output one;
  output zero;
  output q;
  wire n;
  wire [1:0] m;
  sky130_fd_sc_hd__and2_1 _0_ (.A(a), .B(1'b1), .X(n));
  sky130_fd_sc_hd__nor2_1 _1_ (.A(b), .B(1'h0), .Y(m[1]));
  assign y = n;
  assign z = n;
  assign w = {a, m[1]};
  assign {one, zero} = 2'b10;
  assign q = m[1];
endmodule
