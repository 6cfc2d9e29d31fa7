`timescale 1ns/1ps

module range_ctl_tb;

  localparam realtime PERIOD = 1000ns;
  localparam int SETTLE = 2000;
  localparam int LATENCY = 3;

  localparam real F0_A = 2500.0;
  localparam real F0_B = 1250.0;
  localparam real TONE_AMPLITUDE = 50e-9;
  localparam realtime TONE_STEP = 100ns;
  localparam realtime TONE_WINDOW = 1.6ms;
  localparam real GAIN_TOLERANCE = 0.01;

  localparam int SEED = 5;
  localparam int RANDOM_EVENTS = 60;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic range_req = 1'b0;
  logic rng;
  logic settling;
  real  iin = 0.0;
  real  iout;

  int failures = 0;
  int reported = 0;

  range_ctl dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .range_req(range_req),
    .rng      (rng),
    .settling (settling)
  );

  pocalis_bpf channel (
    .iin (iin),
    .rng (rng),
    .iout(iout)
  );

  always #(PERIOD / 2) clk = ~clk;

  task automatic fail(input string message);
    failures++;
    if (reported < 20) $display("FAIL at %t: %s", $realtime, message);
    else if (reported == 20) $display("further failures not listed");
    reported++;
  endtask

  // reference model
  // rng takes the request seen at the rising edge two edges earlier, and settling stays
  // asserted until SETTLE edges have passed since reset release or the last change of rng
  int edges;
  bit seen[$];
  bit model_rng = 1'b0;
  int last_change = 0;
  bit model_settling = 1'b1;

  always @(posedge clk or negedge rst_n) begin
    if (rst_n !== 1'b1) begin
      edges = 0;
      seen.delete();
      model_rng = 1'b0;
      last_change = 0;
      model_settling = 1'b1;
    end else begin
      bit next;
      edges++;
      seen.push_back(range_req);
      next = (edges > 2) ? seen[edges - 3] : 1'b0;
      if (next != model_rng) last_change = edges;
      model_rng = next;
      model_settling = (edges - last_change) < SETTLE;
    end
  end

  // scoreboard, mid-cycle and right after an asynchronous reset
  int compared = 0;

  task automatic compare(input string when);
    compared++;
    if (rng !== model_rng)
      fail($sformatf("%s: rng %b, expected %b", when, rng, model_rng));
    if (settling !== model_settling)
      fail($sformatf("%s: settling %b, expected %b", when, settling, model_settling));
  endtask

  always @(negedge clk) compare("mid-cycle");
  always @(negedge rst_n) #1ns compare("reset assertion");

  // outputs move only at a rising edge or at reset assertion
  realtime last_edge = -1.0;
  realtime last_reset = 0.0;

  always @(posedge clk) last_edge = $realtime;
  always @(negedge rst_n) last_reset = $realtime;
  always @(rng or settling)
    if ($realtime != last_edge && $realtime != last_reset)
      fail($sformatf("output changed away from a clock edge (rng %b, settling %b)", rng, settling));

  // stimulus, always away from the rising edges
  task automatic after_edge(input realtime offset);
    @(posedge clk);
    #(offset);
  endtask

  task automatic edges_wait(input int count);
    repeat (count) @(posedge clk);
  endtask

  // rising edges from now until rng reaches level, checked just after each edge
  task automatic edges_until_rng(input bit level, input int limit, output int count);
    count = 0;
    while (rng !== level && count < limit) begin
      @(posedge clk);
      #1ns;
      count++;
    end
    if (rng !== level) count = -1;
  endtask

  // rising edges from now until settling falls
  task automatic edges_until_settled(input int limit, output int count);
    count = 0;
    while (settling !== 1'b0 && count < limit) begin
      @(posedge clk);
      #1ns;
      count++;
    end
    if (settling !== 1'b0) count = -1;
  endtask

  task automatic check_count(input string what, input int measured, input int expected);
    if (measured != expected) fail($sformatf("%s: %0d, expected %0d", what, measured, expected));
    else $display("pass: %s %0d", what, measured);
  endtask

  // change of range with its latency and settling length, requested mid-cycle
  task automatic change_range(input bit level);
    int latency;
    int length;
    after_edge(250ns);
    range_req = level;
    edges_until_rng(level, 10, latency);
    check_count($sformatf("latency to range %s (edges)", level ? "B" : "A"), latency, LATENCY);
    if (settling !== 1'b1) fail("settling not asserted at the change of range");
    edges_until_settled(SETTLE + 10, length);
    check_count($sformatf("settling after the change to range %s (cycles)", level ? "B" : "A"),
                length, SETTLE);
  endtask

  // channel response
  // iin moves halfway between the 100 ns marks, so a model that samples on them reads it
  // without a race, and tone_time keeps the instant of the value on iin
  realtime tone_time = 0.0;

  initial begin
    #(TONE_STEP / 2);
    forever begin
      real t;
      tone_time = $realtime;
      t = tone_time * 1e-9;
      iin = TONE_AMPLITUDE * ($sin(2.0 * 3.14159265358979 * F0_A * t)
                            + $sin(2.0 * 3.14159265358979 * F0_B * t));
      #(TONE_STEP);
    end
  end

  // complex gain H(jf) = -j x / (1 + j x)^2 with x = f / f0
  function automatic real formula_re(input real x);
    return -2.0 * x * x / ((1.0 + x * x) * (1.0 + x * x));
  endfunction

  function automatic real formula_im(input real x);
    return -x * (1.0 - x * x) / ((1.0 + x * x) * (1.0 + x * x));
  endfunction

  // single-bin correlation of iout against each tone over whole periods of both
  // iout is taken at each of its own updates against the input it was computed from, because
  // a model that holds its output between samples would otherwise read as a phase lag
  task automatic check_tones(input string name, input real f0);
    real sum_re [2];
    real sum_im [2];
    real freq [2];
    int samples;
    realtime stop;
    freq[0] = F0_A;
    freq[1] = F0_B;
    sum_re = '{0.0, 0.0};
    sum_im = '{0.0, 0.0};
    samples = 0;
    @(posedge clk);
    stop = $realtime + TONE_WINDOW;
    @(iout);
    while ($realtime < stop) begin
      real t;
      t = tone_time * 1e-9;
      for (int k = 0; k < 2; k++) begin
        sum_re[k] += iout * $sin(2.0 * 3.14159265358979 * freq[k] * t);
        sum_im[k] += iout * $cos(2.0 * 3.14159265358979 * freq[k] * t);
      end
      samples++;
      @(iout);
    end
    if (samples < 100) fail($sformatf("%s: only %0d output samples in the window", name, samples));
    for (int k = 0; k < 2; k++) begin
      real re;
      real im;
      real want_re;
      real want_im;
      real error;
      re = 2.0 * sum_re[k] / (samples * TONE_AMPLITUDE);
      im = 2.0 * sum_im[k] / (samples * TONE_AMPLITUDE);
      want_re = formula_re(freq[k] / f0);
      want_im = formula_im(freq[k] / f0);
      error = $sqrt((re - want_re) ** 2 + (im - want_im) ** 2);
      if (error > GAIN_TOLERANCE)
        fail($sformatf("%s, %0.0f Hz tone: gain %0.4f%+0.4fj, expected %0.4f%+0.4fj",
                       name, freq[k], re, im, want_re, want_im));
      else
        $display("pass: %s, %0.0f Hz tone: gain %0.4f%+0.4fj (|H| %0.4f), expected %0.4f%+0.4fj",
                 name, freq[k], re, im, $sqrt(re * re + im * im), want_re, want_im);
    end
  endtask

  // random draws with a fixed seed, changes kept 10 ns or more from a rising edge
  int seed = SEED;

  function automatic int draw(input int low, input int high);
    return low + int'($unsigned($random(seed)) % (high - low + 1));
  endfunction

  task automatic second_change(input int max_edges);
    int count;
    count = draw(0, max_edges);
    if (count == 0) begin
      #(draw(10, 490) * 1ns);
    end else begin
      edges_wait(count);
      #(draw(20, 980) * 1ns);
    end
  endtask

  // test sequence
  initial begin
    int count;

    $timeformat(-9, 0, " ns", 0);

    $display("case: reset state");
    edges_wait(5);
    #1ns;
    if (rng !== 1'b0 || settling !== 1'b1)
      fail($sformatf("in reset: rng %b settling %b, expected range A and settling", rng, settling));
    after_edge(400ns);
    rst_n = 1'b1;
    edges_until_settled(SETTLE + 10, count);
    check_count("settling after reset release (cycles)", count, SETTLE);
    if (rng !== 1'b0) fail("range A expected after reset");

    $display("case: channel in range A");
    check_tones("range A", F0_A);

    $display("case: range changes");
    change_range(1'b1);
    $display("case: channel in range B");
    check_tones("range B", F0_B);
    change_range(1'b0);
    check_tones("range A again", F0_A);

    $display("case: pulse between two edges");
    after_edge(200ns);
    range_req = 1'b1;
    #(500ns);
    range_req = 1'b0;
    edges_wait(10);
    #1ns;
    if (rng !== 1'b0 || settling !== 1'b0)
      fail($sformatf("pulse between edges: rng %b settling %b, expected range A, settled", rng, settling));
    else $display("pass: pulse between edges leaves range A");

    // a pulse across one edge is taken by the first flop, so rng changes for one cycle
    $display("case: pulse across one edge");
    after_edge(800ns);
    range_req = 1'b1;
    @(posedge clk);
    #(200ns);
    range_req = 1'b0;
    edges_until_rng(1'b1, 10, count);
    check_count("pulse across an edge, edges to range B", count, LATENCY - 1);
    edges_until_rng(1'b0, 10, count);
    check_count("pulse across an edge, cycles in range B", count, 1);
    edges_until_settled(SETTLE + 10, count);
    check_count("pulse across an edge, settling after the return (cycles)", count, SETTLE);

    $display("case: requests while settling");
    after_edge(250ns);
    range_req = 1'b1;
    edges_until_rng(1'b1, 10, count);
    check_count("latency to range B (edges)", count, LATENCY);
    edges_wait(700);
    after_edge(600ns);
    range_req = 1'b0;
    edges_until_rng(1'b0, 10, count);
    check_count("latency to range A while settling (edges)", count, LATENCY);
    if (settling !== 1'b1) fail("settling dropped by a change while settling");
    edges_wait(300);
    after_edge(100ns);
    range_req = 1'b1;
    edges_until_rng(1'b1, 10, count);
    check_count("latency to range B while settling (edges)", count, LATENCY);
    edges_until_settled(SETTLE + 10, count);
    check_count("settling after the last change (cycles)", count, SETTLE);
    check_tones("range B after changes while settling", F0_B);

    $display("case: reset during a change");
    after_edge(250ns);
    range_req = 1'b0;
    edges_wait(1);
    #(300ns);
    rst_n = 1'b0;
    #1ns;
    if (rng !== 1'b0 || settling !== 1'b1)
      fail("reset during a change: not in range A with settling at once");
    edges_wait(4);
    after_edge(400ns);
    rst_n = 1'b1;
    // range_req is already low, so no change follows the release
    edges_until_settled(SETTLE + 10, count);
    check_count("settling after a reset during a change (cycles)", count, SETTLE);
    if (rng !== 1'b0) fail("reset during a change to range A: range A expected");

    after_edge(250ns);
    range_req = 1'b1;
    edges_wait(2);
    #(300ns);
    rst_n = 1'b0;
    edges_wait(3);
    after_edge(400ns);
    rst_n = 1'b1;
    // the request is still high, so the change is made again after the release
    edges_until_rng(1'b1, 10, count);
    check_count("latency to range B after the release (edges)", count, LATENCY);
    edges_until_settled(SETTLE + 10, count);
    check_count("settling after the repeated change (cycles)", count, SETTLE);

    $display("case: reset during the settling count");
    change_range(1'b0);
    after_edge(250ns);
    range_req = 1'b1;
    edges_wait(LATENCY + 1000);
    #(500ns);
    rst_n = 1'b0;
    range_req = 1'b0;
    #1ns;
    if (rng !== 1'b0 || settling !== 1'b1)
      fail("reset during settling: not in range A with settling at once");
    edges_wait(2);
    after_edge(400ns);
    rst_n = 1'b1;
    edges_until_settled(SETTLE + 10, count);
    check_count("settling after a reset during settling (cycles)", count, SETTLE);

    $display("case: random requests and resets");
    for (int event_index = 0; event_index < RANDOM_EVENTS; event_index++) begin
      int kind;
      kind = draw(0, 9);
      edges_wait(draw(0, 2 * SETTLE));
      #(draw(20, 490) * 1ns);
      if (kind < 6) begin
        range_req = ~range_req;
      end else if (kind < 9) begin
        // a pulse shorter or longer than the period, across an edge or not
        range_req = ~range_req;
        second_change(1);
        range_req = ~range_req;
      end else begin
        rst_n = 1'b0;
        second_change(3);
        rst_n = 1'b1;
      end
    end
    edges_wait(SETTLE + 10);

    $display("scoreboard compared %0d times", compared);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(400ms);
    $display("bench timed out");
    $fatal(1, "time-out");
  end

endmodule
