`timescale 1ns/1ps

// d_cosim keeps the bit order inside a vector but not the order of separate ports, so the
// range logic is seen through one input and one output vector, first bit listed in the deck
// being the most significant.
//
// The 1 MHz clock is made here rather than in the deck. Icarus runs up to each accepted analog
// time point and only a change of an output shortens the analog step, so this clock costs the
// channel's transient no time points, where a clock source in the deck costs about 39 a period.
module range_ctl_cosim #(
  parameter int SETTLE_CYCLES = 2000,
  parameter real CLOCK_HALF_NS = 500.0
) (
  input  logic [1:0] inputs,
  output logic [1:0] outputs
);

  logic clk = 1'b0;

  // first rising edge at 0.5 us, as a source starting low
  always #(CLOCK_HALF_NS) clk = ~clk;

  range_ctl #(.SETTLE_CYCLES(SETTLE_CYCLES)) logic_core (
    .clk      (clk),
    .rst_n    (inputs[1]),
    .range_req(inputs[0]),
    .rng      (outputs[1]),
    .settling (outputs[0])
  );

endmodule
