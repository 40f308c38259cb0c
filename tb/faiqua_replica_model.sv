// Behavioural replica oscillator and the two latch comparators for the tuning logic benches.
`timescale 1ns / 1ps

module faiqua_replica_model #(
  parameter real CLK_PERIOD_NS = 50.0,
  parameter real PERIOD_AT_ZERO_NS = 143.0,  // replica period at code 0, unit frequency scale
  parameter real LATCH_DELAY_NS = 0.5
) (
  input  logic       clk,
  input  logic       enable,
  input  logic [4:0] code,
  output logic       cmp,        // decided on the rising edge of clk
  output logic       cmp_fall    // decided on the falling edge of clk
);

  real freq_scale = 1.0;
  real start_phase = 0.0;  // in periods
  real cu_ratio = 0.026;   // capacitance step per code, relative to C0
  bit  alive = 1'b1;
  real phase = 0.0;
  logic decision = 1'b0;   // the latest decision of either comparator

  task automatic configure(input real scale, input real phase0, input real step, input bit oscillates);
    freq_scale  = scale;
    start_phase = phase0;
    cu_ratio    = step;
    alive       = oscillates;
  endtask

  task automatic stop();
    alive = 1'b0;
  endtask

  function automatic real period_ns(input int value);
    return PERIOD_AT_ZERO_NS * (1.0 + cu_ratio * value) / freq_scale;
  endfunction

  // Half cycles of refclk over 32 replica periods, before the phase rounds it.
  function automatic real true_count(input int value);
    return 64.0 * period_ns(value) / CLK_PERIOD_NS;
  endfunction

  initial begin
    cmp = 1'b0;
    cmp_fall = 1'b0;
  end

  // The oscillator phase advances by half a clock period at each edge.
  function automatic logic decide();
    if (!enable) begin
      phase = start_phase;
      return 1'b0;
    end
    phase = phase + 0.5 * CLK_PERIOD_NS / period_ns(code);
    phase = phase - $floor(phase);
    return alive && (phase < 0.5);
  endfunction

  // LATCHES
  // Each output follows its own clock edge just after it.
  always @(posedge clk) begin
    decision = decide();
    cmp <= #(LATCH_DELAY_NS) decision;
  end

  always @(negedge clk) begin
    decision = decide();
    cmp_fall <= #(LATCH_DELAY_NS) decision;
  end

endmodule
