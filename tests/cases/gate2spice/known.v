/* register and inverter */
(* top = 1 *)
module known(clk, rst_n, a, y);
  input clk;
  wire clk;
  input rst_n;
  input [1:0] a;
  output [1:0] y;
  wire _0_;
  wire \q[0] ;
  (* src = "known.sv:3.1" *)
  sky130_fd_sc_hd__dfrtp_1 \q[0]$_DFF_PN0_  (
    .CLK(clk),
    .D(_0_),
    .Q(\q[0] ),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__nand2_1 _1_ (.A(a[1]), .B(a[0]), .Y(_0_));
  sky130_fd_sc_hd__inv_2 _2_ (
    .A(\q[0] ),
    .Y(y[0])
  );
  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
  sky130_fd_sc_hd__decap_4 FILLER_0 ();
  sky130_fd_sc_hd__buf_1 _3_ (
    .A(\q[0] ),
    .X(y[1])
  );
endmodule
