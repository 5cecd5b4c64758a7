// The input register captures the offset-binary code on the rising clk edge
// and is cleared to code 0 by rst_n without waiting for a clock.
// The upper nibble of the registered code becomes a 15-bit thermometer code
// (t[k] set when the nibble exceeds k) and the lower nibble passes on as b.
module sadtrim_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  d,
  output logic [14:0] t,
  output logic [3:0]  b
);

  logic [7:0] q;

  // input register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) q <= 8'd0;
    else        q <= d;
  end

  // thermometer decoder
  always_comb begin
    for (int k = 0; k < 15; k++) t[k] = (q[7:4] > 4'(k));
  end

  assign b = q[3:0];

endmodule
