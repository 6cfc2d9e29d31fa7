`timescale 1ns/1ps

// range_req comes from another clock domain or a pad, so it is taken through two flops before
// rng follows it. settling is asserted from reset and from every change of rng for SETTLE_CYCLES
// clock cycles, which at 1 MHz covers the channel's start-up and range-step settling (2 ms).
module range_ctl #(
  parameter int SETTLE_CYCLES = 2000
) (
  input  logic clk,
  input  logic rst_n,
  input  logic range_req,
  output logic rng,
  output logic settling
);

  localparam int COUNT_BITS = $clog2(SETTLE_CYCLES + 1);

  logic                  req_meta;
  logic                  req_sync;
  logic [COUNT_BITS-1:0] count;

  // request synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      req_meta <= 1'b0;
      req_sync <= 1'b0;
    end else begin
      req_meta <= range_req;
      req_sync <= req_meta;
    end
  end

  // range register and settling count
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rng      <= 1'b0;
      count    <= COUNT_BITS'(SETTLE_CYCLES);
      settling <= 1'b1;
    end else if (req_sync != rng) begin
      rng      <= req_sync;
      count    <= COUNT_BITS'(SETTLE_CYCLES);
      settling <= 1'b1;
    end else if (count != 0) begin
      count    <= count - 1'b1;
      settling <= (count != 1);
    end
  end

endmodule
