// Reset test of the tuning logic, failing on any unknown output.
`timescale 1ns / 1ps

module faiqua_tune_reset_tb;

  localparam real CLK_PERIOD_NS = 50.0;
  localparam logic [4:0] INIT = 5'b10110;

  logic       clk = 1'b0;
  logic       clk_run = 1'b0;
  logic       rst_n = 1'bx;
  logic       start = 1'bx;
  logic       pd = 1'bx;
  logic       cmp = 1'bx;
  logic       cmp_fall = 1'bx;
  logic [4:0] code_init = INIT;
  logic [4:0] code;
  logic       locked;
  logic       replica_en;

  always #(CLK_PERIOD_NS / 2) if (clk_run) clk = ~clk;

  faiqua_tune dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .start      (start),
    .pd         (pd),
    .cmp        (cmp),
    .cmp_fall   (cmp_fall),
    .code_init  (code_init),
    .code       (code),
    .locked     (locked),
    .replica_en (replica_en)
  );

  logic [6:0] unknown = '0;  // one flag per output bit, set once seen as x or z

  task automatic sample(input string when);
    logic [6:0] outputs;
    outputs = {replica_en, locked, code};
    for (int i = 0; i < 7; i++)
      if ($isunknown(outputs[i])) unknown[i] = 1'b1;
    if ($isunknown(outputs)) $display("FAIL unknown output %b %s", outputs, when);
  endtask

  initial begin
    // Reset asserted from power-up before any clock edge, with the inputs unknown
    #0.5 rst_n = 1'b0;
    #1 sample("with reset asserted and no clock");

    clk_run = 1'b1;
    repeat (4) @(posedge clk);
    #1 sample("in reset with the clock running");

    // Release between clock edges
    start = 1'b0;
    pd    = 1'b0;
    cmp   = 1'b0;
    cmp_fall = 1'b0;
    #10 rst_n = 1'b1;
    repeat (8) begin
      @(posedge clk);
      #1 sample("after reset release");
    end
    // Reset again in the middle of a search
    start = 1'b1;
    repeat (20) @(posedge clk);
    #5 rst_n = 1'b0;
    #1 sample("on reset asserted during a search");
    repeat (3) @(posedge clk);
    #1 sample("in reset after a search");

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
