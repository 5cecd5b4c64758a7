// Self-checking testbench of sadtrim_logic against its own reference model.
module sadtrim_logic_tb;

  localparam int PERIOD = 100;
  localparam int RANDOM_CODES = 2000;
  localparam int CYCLE_LIMIT = 2400;
  localparam int REPORT_LIMIT = 20;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [7:0]  d;
  logic [14:0] t;
  logic [3:0]  b;

  int seed;
  int checks = 0;
  int failures = 0;

  sadtrim_logic dut (.clk, .rst_n, .d, .t, .b);

  always #(PERIOD / 2) clk = ~clk;

  // cycle limit
  initial begin
    repeat (CYCLE_LIMIT) @(posedge clk);
    $display("error: no end after %0d cycles", CYCLE_LIMIT);
    $finish;
  end

  // reference model
  function automatic logic [14:0] thermometer(input logic [3:0] level);
    logic [15:0] ones;
    ones = (16'd1 << level) - 16'd1;
    return ones[14:0];
  endfunction

  task automatic check(input logic [7:0] code, input string where);
    logic [14:0] expected;
    expected = thermometer(code[7:4]);
    checks++;
    if (t !== expected || b !== code[3:0]) begin
      failures++;
      if (failures <= REPORT_LIMIT)
        $display("fail at %s, code %02h: expected t %04h b %h, seen t %04h b %h",
                 where, code, expected, code[3:0], t, b);
    end
  endtask

  // Codes change at the falling edge and are checked 40 ns after the rising edge, which is
  // before the falling edge where the analog latches take the outputs.
  task automatic apply(input logic [7:0] code, input string where);
    @(negedge clk) d = code;
    @(posedge clk) #40 check(code, where);
  endtask

  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    void'($urandom(seed));

    // power-up reset
    rst_n = 1'b0;
    d = 8'h00;
    repeat (2) @(posedge clk);
    #10 check(8'h00, "power-up reset");
    #20 rst_n = 1'b1;

    // every code, with a reset in the middle
    for (int code = 0; code < 128; code++) apply(code, "sweep");

    @(posedge clk) #30 rst_n = 1'b0;
    #1 check(8'h00, "reset asserted");
    @(negedge clk) d = 8'hff;
    repeat (3) begin
      @(posedge clk) #10 check(8'h00, "reset held");
    end
    #20 rst_n = 1'b1;
    #1 check(8'h00, "reset released");

    for (int code = 128; code < 256; code++) apply(code, "sweep");

    // seeded random codes
    repeat (RANDOM_CODES) apply($urandom, "random");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
