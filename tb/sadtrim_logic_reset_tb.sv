// Reset test of sadtrim_logic, which counts the output bits left unknown once rst_n is asserted.
module sadtrim_logic_reset_tb;

  localparam int PERIOD = 100;
  localparam int CYCLE_LIMIT = 20;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [7:0]  d;
  logic [14:0] t;
  logic [3:0]  b;

  int checks = 0;
  int unknowns = 0;

  sadtrim_logic dut (.clk, .rst_n, .d, .t, .b);

  always #(PERIOD / 2) clk = ~clk;

  // cycle limit
  initial begin
    repeat (CYCLE_LIMIT) @(posedge clk);
    $display("error: no end after %0d cycles", CYCLE_LIMIT);
    $finish;
  end

  task automatic sample(input string where);
    logic [18:0] outputs;
    int count;
    outputs = {t, b};
    count = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    checks++;
    unknowns += count;
    if (count > 0) $display("unknown at %s: %0d bits, t %b b %b", where, count, t, b);
  endtask

  task automatic clock_in(input logic [7:0] code);
    @(negedge clk) d = code;
    @(posedge clk) #10 sample("first edges");
  endtask

  initial begin
    // power-up with undriven inputs
    rst_n = 1'bz;
    d = 8'hxx;
    repeat (3) @(posedge clk);

    // reset with the code still unknown
    #30 rst_n = 1'b0;
    #1 sample("reset asserted");
    repeat (2) begin
      @(posedge clk) #10 sample("clock edge in reset");
    end

    // defined codes from before the release
    @(negedge clk) d = 8'h96;
    @(posedge clk) #10 sample("code defined in reset");
    #20 rst_n = 1'b1;
    #1 sample("reset released");
    clock_in(8'h3c);
    clock_in(8'hc3);
    clock_in(8'hff);

    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
