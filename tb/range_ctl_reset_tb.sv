`timescale 1ns/1ps

module range_ctl_reset_tb;

  localparam realtime PERIOD = 1000ns;
  localparam int WATCHED_CYCLES = 2100;

  // rst_n is undriven until the power-on reset pulls it low, and the clock starts while it is low
  logic clk = 1'b0;
  logic clock_running = 1'b0;
  logic rst_n;
  logic rng [2];
  logic settling [2];
  bit   unknown [2][2];

  range_ctl request_low (
    .clk      (clk),
    .rst_n    (rst_n),
    .range_req(1'b0),
    .rng      (rng[0]),
    .settling (settling[0])
  );

  range_ctl request_high (
    .clk      (clk),
    .rst_n    (rst_n),
    .range_req(1'b1),
    .rng      (rng[1]),
    .settling (settling[1])
  );

  always #(PERIOD / 2) if (clock_running) clk = ~clk;

  task automatic look();
    for (int unit = 0; unit < 2; unit++) begin
      if ($isunknown(rng[unit])) unknown[unit][0] = 1'b1;
      if ($isunknown(settling[unit])) unknown[unit][1] = 1'b1;
    end
  endtask

  initial begin
    int reset_x;

    #(100ns);
    rst_n = 1'b0;

    // asserted, before the first clock edge
    #(1us);
    look();

    clock_running = 1'b1;
    repeat (5) begin
      @(negedge clk);
      look();
    end

    @(posedge clk);
    #(300ns);
    rst_n = 1'b1;
    repeat (WATCHED_CYCLES) begin
      @(negedge clk);
      look();
    end

    reset_x = 0;
    for (int unit = 0; unit < 2; unit++)
      for (int output_index = 0; output_index < 2; output_index++)
        reset_x += unknown[unit][output_index];
    $display("reset_x = %0d", reset_x);
    $finish;
  end

endmodule
