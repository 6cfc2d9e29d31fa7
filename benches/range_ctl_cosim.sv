`timescale 1ns/1ps

// d_cosim keeps the bit order inside a vector but not the order of separate ports, so the
// range logic is seen through one input and one output vector, first bit listed in the deck
// being the most significant.
//
// benches/range_step.sp clocks the logic at 20 kHz, because every clock edge costs the
// whole channel about 20 time points. 40 cycles then hold settling for the same 2 ms as
// the default 2000 cycles at 1 MHz.
module range_ctl_cosim #(
  parameter int SETTLE_CYCLES = 40
) (
  input  logic [2:0] inputs,
  output logic [1:0] outputs
);

  range_ctl #(.SETTLE_CYCLES(SETTLE_CYCLES)) logic_core (
    .clk      (inputs[2]),
    .rst_n    (inputs[1]),
    .range_req(inputs[0]),
    .rng      (outputs[1]),
    .settling (outputs[0])
  );

endmodule
