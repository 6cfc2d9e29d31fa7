`timescale 1ns/1ps

// Drives the model from a record or with sine tones and writes what it samples.
//   +stim=FILE   rows "time iin", linearly interpolated as ngspice reads a PWL source;
//                writes "time iin iout" at every model sample
//   +tones=FILE  rows "frequency"; each tone of amplitude +amp (default 10 nA) runs for +settle
//                seconds (default 1.5 ms), then a whole number of periods of at least +record
//                seconds (default 1 ms) are written as "frequency time iin iout"
//   +rng=1       range B, +rng=x or +rng=z an unknown range, +known=SECONDS range A from then on
//   +out=FILE    the output
module pocalis_bpf_tb;

  real iin = 0.0;
  real iout;
  logic rng = 1'b0;

  // Icarus cannot pass a parameter of this module on to the model, so the file comes as a macro
`ifdef PARAM_FILE
  pocalis_bpf #(.PARAM_FILE(`PARAM_FILE)) dut (.iin(iin), .rng(rng), .iout(iout));
`else
  pocalis_bpf dut (.iin(iin), .rng(rng), .iout(iout));
`endif

  real times [$];
  real values [$];
  real frequencies [$];
  string out_path, stim_path, tones_path;
  int out;

  localparam real PI = 3.14159265358979323846;

  initial begin
    real known;
    if ($value$plusargs("known=%f", known)) begin
      #(known*1.0e9);
      rng = 1'b0;
    end
  end

  task automatic read_columns(input string path, input int width, output int rows);
    int fd, line_number, count;
    string line, word;
    real first, second;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "%s: cannot open", path);
    line_number = 0;
    rows = 0;
    while (!$feof(fd)) begin
      if ($fgets(line, fd) == 0) break;
      line_number++;
      if ($sscanf(line, "%s", word) != 1 || word[0] == "#") continue;
      if (word[0] >= "a" && word[0] <= "z") continue;
      count = $sscanf(line, "%f %f", first, second);
      if (count != width) $fatal(1, "%s line %0d: \"%s\" has %0d numbers, expected %0d", path, line_number, line, count, width);
      if (width == 2) begin
        times.push_back(first);
        values.push_back(second);
      end else begin
        frequencies.push_back(first);
      end
      rows++;
    end
    $fclose(fd);
    if (rows == 0) $fatal(1, "%s: no rows", path);
  endtask

  function automatic real stimulus(input real t);
    int low, high, middle;
    if (t <= times[0]) return values[0];
    if (t >= times[times.size() - 1]) return values[values.size() - 1];
    low = 0;
    high = times.size() - 1;
    while (high - low > 1) begin
      middle = (low + high)/2;
      if (times[middle] <= t) low = middle; else high = middle;
    end
    return values[low] + (values[high] - values[low])*(t - times[low])/(times[high] - times[low]);
  endfunction

  // The input is set half a sample before the model reads it, and the output read a quarter
  // sample after, so neither depends on the order of events at a sample instant.
  task automatic wait_until(input real t_ns);
    if (t_ns > $realtime) #(t_ns - $realtime);
  endtask

  initial begin
    int rows, sample, periods, first, last, tone;
    real period, t, amplitude, settle, record, start;

    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out=FILE");
    if ($test$plusargs("rng=1")) rng = 1'b1;
    if ($test$plusargs("rng=x")) rng = 1'bx;
    if ($test$plusargs("rng=z")) rng = 1'bz;
    if (!$value$plusargs("amp=%f", amplitude)) amplitude = 10.0e-9;
    if (!$value$plusargs("settle=%f", settle)) settle = 1.5e-3;
    if (!$value$plusargs("record=%f", record)) record = 1.0e-3;
    wait (dut.ready);
    period = dut.period_ns;
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "%s: cannot write", out_path);

    if ($value$plusargs("stim=%s", stim_path)) begin
      read_columns(stim_path, 2, rows);
      $fdisplay(out, "time iin iout");
      sample = 1;
      while (sample*period*1.0e-9 <= times[times.size() - 1] + 1.0e-12) begin
        wait_until((sample - 0.5)*period);
        iin = stimulus(sample*period*1.0e-9);
        wait_until((sample + 0.25)*period);
        $fdisplay(out, "%.9e %.9e %.9e", sample*period*1.0e-9, iin, iout);
        sample++;
      end
    end else if ($value$plusargs("tones=%s", tones_path)) begin
      read_columns(tones_path, 1, rows);
      $fdisplay(out, "frequency time iin iout");
      sample = 1;
      for (tone = 0; tone < frequencies.size(); tone++) begin
        start = sample*period*1.0e-9;
        periods = $ceil(record*frequencies[tone]);
        first = sample + $ceil(settle/(period*1.0e-9));
        last = first + $floor(periods/frequencies[tone]/(period*1.0e-9));
        for (; sample < last; sample++) begin
          t = sample*period*1.0e-9;
          wait_until((sample - 0.5)*period);
          iin = amplitude*$sin(2.0*PI*frequencies[tone]*(t - start));
          wait_until((sample + 0.25)*period);
          if (sample >= first)
            $fdisplay(out, "%.6f %.9e %.9e %.9e", frequencies[tone], t, iin, iout);
        end
      end
    end else begin
      $fatal(1, "no +stim=FILE or +tones=FILE");
    end
    $fclose(out);
    $finish;
  end

endmodule
