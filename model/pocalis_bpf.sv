`timescale 1ns/1ps

// Real-number model of one channel. With iin into x of the input conveyor and iout out of z of
// the output conveyor:
//
//   i1           = a1(s) iin                                     z current of the input conveyor
//   c1eff dvp/dt = -i1 - vp/r1eff                                p, r1eff = r1 || 1/gz1 || 1/gy2
//   vt           = f2(s) vp                                      follower of the output conveyor
//   vx           = vt - zx(s) ix,  zx(s) = rx2 + s lx2/(1 + s lx2/rl2)
//   ix           = (vx - vq)/r2,   c2 dvq/dt = ix                x2 into r2 and c2
//   iout         = a2(s) ix + yo(s) vx + ioff,  yo(s) = gx2 + s cm2/(1 + s rz2 cm2)
//
// a1, f2 and a2 are each k (1 + n1 s)/(1 + d1 s + d2 s^2). With every term at its nominal
// value this is the biquad -a1 a2 s r1eff c2 / ((1 + s r1eff c1eff)(1 + s r2 c2)). It is
// integrated by the trapezoidal rule with the step prewarped at f0, which is the bilinear
// transform, and every state is a node voltage, a branch current or a section's output and its
// derivative, so the states carry over a range change. The model is linear: it carries neither
// the channel's distortion nor a limit at the rails.
module pocalis_bpf #(parameter string PARAM_FILE = "") (
  input  real  iin,
  input  logic rng,
  output real  iout
);

  localparam int SECTIONS = 3;
  localparam int INPUT_GAIN = 0;
  localparam int FOLLOWER = 1;
  localparam int OUTPUT_GAIN = 2;
  localparam int PARAMETERS = 30;

  // nominal design values, replaced by a characterised set from PARAM_FILE
  real gain [0:SECTIONS-1] = '{1.0, 1.0, 1.0};
  real zero [0:SECTIONS-1] = '{0.0, 0.0, 0.0};
  real pole1 [0:SECTIONS-1] = '{0.0, 0.0, 0.0};
  real pole2 [0:SECTIONS-1] = '{0.0, 0.0, 0.0};
  real r1 = 2.0e6;
  real gz1 = 0.0;
  real gy2 = 0.0;
  real cz1 = 0.0;
  real cy2 = 0.0;
  real c1_a = 31.8e-12;
  real c1_b = 63.6e-12;
  real r2 = 2.0e6;
  real c2_a = 31.8e-12;
  real c2_b = 63.6e-12;
  real rx2 = 0.0;
  real lx2 = 0.0;
  real rl2 = 0.0;
  real gx2 = 0.0;
  real cm2 = 0.0;
  real rz2 = 0.0;
  real ioff = 0.0;
  real sample_hz = 500.0e3;

  // the testbench reads these
  real period_ns = 2000.0;
  bit  ready = 1'b0;

  real r1eff, c1eff, c2, step;
  real vp = 0.0, vt = 0.0, il = 0.0, vq = 0.0, vm = 0.0, ix = 0.0, vx = 0.0, vx_last = 0.0;
  real i1 = 0.0;
  real section_x [0:SECTIONS-1] = '{0.0, 0.0, 0.0};
  real section_v [0:SECTIONS-1] = '{0.0, 0.0, 0.0};
  real section_u [0:SECTIONS-1] = '{0.0, 0.0, 0.0};
  real loop_a [0:3];
  real loop_b [0:1];
  real loop_next [0:3];
  real loop_drive [0:1];
  logic range_b;
  bit   range_unknown = 1'b0;

  initial iout = 0.0;

  // parameter file

  task automatic set_section(input int index, input string field, input real value, output bit known);
    known = 1'b1;
    if (field == "") gain[index] = value;
    else if (field == "_n1") zero[index] = value;
    else if (field == "_d1") pole1[index] = value;
    else if (field == "_d2") pole2[index] = value;
    else known = 1'b0;
  endtask

  task automatic set_parameter(input string name, input real value);
    bit known;
    string prefix, field;
    prefix = name;
    field = "";
    if (name.len() >= 2) prefix = name.substr(0, 1);
    if (name.len() > 2) field = name.substr(2, name.len() - 1);
    known = 1'b0;
    if (prefix == "a1") set_section(INPUT_GAIN, field, value, known);
    else if (prefix == "f2") set_section(FOLLOWER, field, value, known);
    else if (prefix == "a2") set_section(OUTPUT_GAIN, field, value, known);
    if (known) return;
    if (name == "r1") r1 = value;
    else if (name == "gz1") gz1 = value;
    else if (name == "gy2") gy2 = value;
    else if (name == "cz1") cz1 = value;
    else if (name == "cy2") cy2 = value;
    else if (name == "c1_a") c1_a = value;
    else if (name == "c1_b") c1_b = value;
    else if (name == "r2") r2 = value;
    else if (name == "c2_a") c2_a = value;
    else if (name == "c2_b") c2_b = value;
    else if (name == "rx2") rx2 = value;
    else if (name == "lx2") lx2 = value;
    else if (name == "rl2") rl2 = value;
    else if (name == "gx2") gx2 = value;
    else if (name == "cm2") cm2 = value;
    else if (name == "rz2") rz2 = value;
    else if (name == "ioff") ioff = value;
    else if (name == "sample_hz") sample_hz = value;
    else
      $fatal(1, "%s: unknown parameter %s", PARAM_FILE, name);
  endtask

  // Every parameter must be given, so that a cut file never falls back to a nominal value.
  task automatic read_parameters;
    int fd, line_number, given;
    string line, name, rest;
    real value;
    fd = $fopen(PARAM_FILE, "r");
    if (fd == 0) $fatal(1, "%s: cannot open the parameter file", PARAM_FILE);
    line_number = 0;
    given = 0;
    while (!$feof(fd)) begin
      if ($fgets(line, fd) == 0) break;
      line_number++;
      if ($sscanf(line, "%s", name) != 1 || name[0] == "#") continue;
      rest = "";
      if ($sscanf(line, "%s %f %s", name, value, rest) != 2)
        $fatal(1, "%s line %0d is not a name and a number", PARAM_FILE, line_number);
      set_parameter(name, value);
      given++;
    end
    $fclose(fd);
    if (given != PARAMETERS)
      $fatal(1, "%s: %0d parameters, expected %0d", PARAM_FILE, given, PARAMETERS);
  endtask

  task automatic check_parameters;
    if (!(sample_hz > 0.0)) $fatal(1, "pocalis_bpf: sample_hz must be positive");
    for (int i = 0; i < SECTIONS; i++) begin
      if (pole1[i] < 0.0 || pole2[i] < 0.0 || (pole2[i] > 0.0 && !(pole1[i] > 0.0)))
        $fatal(1, "pocalis_bpf: section %0d has a pole in the right half plane", i);
      if (zero[i] != 0.0 && !(pole1[i] > 0.0))
        $fatal(1, "pocalis_bpf: section %0d has a zero and no pole", i);
    end
    if (lx2 > 0.0 && !(rl2 > 0.0)) $fatal(1, "pocalis_bpf: lx2 needs rl2 > 0");
    if (cm2 > 0.0 && !(rz2 > 0.0)) $fatal(1, "pocalis_bpf: the miller branch needs rz2 > 0");
  endtask

  // x2 loop: the states il and vq, d/dt [il vq] = loop_a [il vq] + loop_b vt. With no
  // inductance the x port is rx2 alone and il follows ix.
  task automatic set_range;
    real w0, total, det;
    real system [0:3];
    range_b = rng === 1'b1;
    c2 = range_b ? c2_b : c2_a;
    c1eff = (range_b ? c1_b : c1_a) + cz1 + cy2;
    r1eff = 1.0/(1.0/r1 + gz1 + gy2);
    w0 = 1.0/$sqrt(r1eff*c1eff*(r2 + rx2)*c2);
    step = 2.0/w0*$tan(w0/sample_hz/2.0);

    if (lx2 > 0.0) begin
      total = r2 + rx2 + rl2;
      loop_a[0] = rl2/lx2*(rl2/total - 1.0);
      loop_a[1] = -rl2/lx2/total;
      loop_a[2] = rl2/(total*c2);
      loop_a[3] = -1.0/(total*c2);
      loop_b[0] = rl2/lx2/total;
      loop_b[1] = 1.0/(total*c2);
    end else begin
      total = r2 + rx2;
      loop_a = '{0.0, 0.0, 0.0, -1.0/(total*c2)};
      loop_b = '{0.0, 1.0/(total*c2)};
    end

    // trapezoidal rule: (1 - h/2 A) x' = (1 + h/2 A) x + h/2 b (vt + vt')
    for (int i = 0; i < 4; i++)
      system[i] = (i == 0 || i == 3 ? 1.0 : 0.0) - 0.5*step*loop_a[i];
    det = system[0]*system[3] - system[1]*system[2];
    if (det == 0.0) $fatal(1, "pocalis_bpf: singular x2 loop");
    loop_next[0] = system[3]/det;
    loop_next[1] = -system[1]/det;
    loop_next[2] = -system[2]/det;
    loop_next[3] = system[0]/det;
    loop_drive[0] = 0.5*step*loop_b[0];
    loop_drive[1] = 0.5*step*loop_b[1];
  endtask

  // One sample of k (1 + n1 s)/(1 + d1 s + d2 s^2) on u. The states are x, the input through
  // the poles alone, and its derivative v, so the output is k (x + n1 v).
  task automatic section(input int i, input real u, output real y);
    real x, v, h;
    x = section_x[i];
    v = section_v[i];
    h = step;
    if (pole2[i] > 0.0) begin
      v = (v*(pole2[i] - h*h/4.0 - h*pole1[i]/2.0) + h/2.0*(section_u[i] + u) - h*x)
          /(pole2[i] + h*h/4.0 + h*pole1[i]/2.0);
      x = x + h/2.0*(section_v[i] + v);
    end else if (pole1[i] > 0.0) begin
      x = ((pole1[i]/h - 0.5)*x + 0.5*(section_u[i] + u))/(pole1[i]/h + 0.5);
      v = (u - x)/pole1[i];
    end else begin
      x = u;
      v = 0.0;
    end
    section_x[i] = x;
    section_v[i] = v;
    section_u[i] = u;
    y = gain[i]*(x + zero[i]*v);
  endtask

  // one sample

  // An unknown rng (an unreset range logic) keeps the last range's states running and drives
  // iout to NaN, so that whatever takes the output cannot pass it off as range A.
  task automatic advance;
    real i1_next, vt_next, il_next, vq_next, ia2, miller;
    real rhs [0:1];
    if (rng !== 1'b0 && rng !== 1'b1) begin
      if (!range_unknown)
        $error("pocalis_bpf: rng is %b at %0t, the output is NaN until it is 0 or 1", rng, $time);
      range_unknown = 1'b1;
    end else begin
      range_unknown = 1'b0;
      if ((rng === 1'b1) != range_b) set_range();
    end

    section(INPUT_GAIN, iin, i1_next);
    vp = ((c1eff/step - 0.5/r1eff)*vp - 0.5*(i1 + i1_next))/(c1eff/step + 0.5/r1eff);
    i1 = i1_next;

    section(FOLLOWER, vp, vt_next);
    rhs[0] = (1.0 + 0.5*step*loop_a[0])*il + 0.5*step*loop_a[1]*vq + loop_drive[0]*(vt + vt_next);
    rhs[1] = 0.5*step*loop_a[2]*il + (1.0 + 0.5*step*loop_a[3])*vq + loop_drive[1]*(vt + vt_next);
    il_next = loop_next[0]*rhs[0] + loop_next[1]*rhs[1];
    vq_next = loop_next[2]*rhs[0] + loop_next[3]*rhs[1];
    vt = vt_next;
    vq = vq_next;
    if (lx2 > 0.0) begin
      il = il_next;
      ix = (vt + rl2*il - vq)/(r2 + rx2 + rl2);
    end else begin
      ix = (vt - vq)/(r2 + rx2);
      il = ix;
    end
    vx = vq + r2*ix;

    // miller branch of the x stage, copied by z
    miller = 0.0;
    if (cm2 > 0.0) begin
      vm = ((rz2*cm2/step - 0.5)*vm + 0.5*(vx + vx_last))/(rz2*cm2/step + 0.5);
      miller = (vx - vm)/rz2;
    end
    vx_last = vx;

    section(OUTPUT_GAIN, ix, ia2);
    iout = range_unknown ? $bitstoreal(64'h7ff8000000000000) : ia2 + gx2*vx + miller + ioff;
  endtask

  initial begin
    if (PARAM_FILE != "") read_parameters();
    check_parameters();
    period_ns = 1.0e9/sample_hz;
    range_b = rng === 1'b1;
    set_range();
    iout = ioff;
    ready = 1'b1;
    forever begin
      #(period_ns);
      advance();
    end
  end

endmodule
