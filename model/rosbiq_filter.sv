`timescale 1ns / 1ps

// Real-number model of the ROSBIQ filter: three second-order low-pass sections in cascade,
// each with its own cubic at its output. At time 0 the model reads f0, Q, gain and a3 of every
// section, range and trim code from PARAM_FILE and turns each row into bilinear coefficients,
// prewarped at the row's f0. Every STEP_S it picks the rows of the present range and trim pins
// and advances the three difference equations, and the outputs sit at VCM +- half of the result.

// PARAM_FILE is left untyped because Icarus 13 cannot override a string-typed parameter with a
// parameter of the instantiating module.
module rosbiq_filter #(parameter        PARAM_FILE = "rosbiq_params.txt",
                       parameter real   RC_SCALE   = 1.0,   // every f0 is divided by it
                       parameter real   VCM        = 0.85,
                       parameter real   STEP_S     = 1.0e-9)
  (input real inp, input real inn,
   input logic range, input logic trim2, trim1, trim0,
   output real outp, output real outn);

  localparam int  ROWS = 48;
  localparam real PI   = 3.14159265358979323846;

  // Parameter rows, indexed by row_index()
  real f0_hz [0:ROWS-1];
  real q     [0:ROWS-1];
  real gain  [0:ROWS-1];
  real a3    [0:ROWS-1];
  bit  seen  [0:ROWS-1];

  // Difference equation of each row
  real b0 [0:ROWS-1];
  real a1 [0:ROWS-1];
  real a2 [0:ROWS-1];

  // Transposed direct form II state of each section
  real state1_s1, state2_s1, state1_s2, state2_s2, state1_s3, state2_s3;

  function automatic int row_index(int section, int range_bit, int code);
    return ((section - 1)*2 + range_bit)*8 + code;
  endfunction

  function automatic bit is_finite(real x);
    return (x - x) == 0.0;
  endfunction

  // Data rows, not comments or blank lines
  function automatic bit is_data(string line);
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] == "#")
        return 0;
      if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r")
        return 1;
    end
    return 0;
  endfunction

  task automatic read_parameters();
    int    fd, count, rows, line_number;
    int    section, range_bit, code, index;
    real   row_f0, row_q, row_gain, row_a3;
    string line, extra;

    fd = $fopen(PARAM_FILE, "r");
    if (fd == 0)
      $fatal(1, "rosbiq_filter: cannot open parameter file %0s", PARAM_FILE);

    rows = 0;
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      if (!is_data(line))
        continue;

      extra = "";
      count = $sscanf(line, "%d %d %d %f %f %f %f %s", section, range_bit, code,
                      row_f0, row_q, row_gain, row_a3, extra);
      if (count != 7)
        $fatal(1, "%0s:%0d: expected 7 numbers, read %0d", PARAM_FILE, line_number, count);
      if (section < 1 || section > 3 || range_bit < 0 || range_bit > 1 || code < 0 || code > 7)
        $fatal(1, "%0s:%0d: section %0d, range %0d, code %0d is out of range",
               PARAM_FILE, line_number, section, range_bit, code);
      if (!(row_f0 > 0.0) || !(row_q > 0.0) || !is_finite(row_f0) || !is_finite(row_q)
          || !is_finite(row_gain) || !is_finite(row_a3))
        $fatal(1, "%0s:%0d: f0 and q must be positive and every value finite", PARAM_FILE, line_number);

      index = row_index(section, range_bit, code);
      if (seen[index])
        $fatal(1, "%0s:%0d: second row for section %0d, range %0d, code %0d",
               PARAM_FILE, line_number, section, range_bit, code);
      seen[index] = 1;
      f0_hz[index] = row_f0;
      q[index] = row_q;
      gain[index] = row_gain;
      a3[index] = row_a3;
      rows++;
    end
    $fclose(fd);

    // 48 distinct in-range rows cover every section, range and code
    if (rows != ROWS)
      $fatal(1, "%0s: %0d data rows, expected %0d", PARAM_FILE, rows, ROWS);
  endtask

  // H(s) = gain*w0^2/(s^2 + s*w0/q + w0^2) with s = w0/k*(1 - 1/z)/(1 + 1/z), k = tan(w0*T/2),
  // which matches the analog response exactly at f0:
  // H(z) = gain*k^2*(1 + 1/z)^2 / ((1 + k/q + k^2) + 2*(k^2 - 1)/z + (1 - k/q + k^2)/z^2)
  task automatic discretise();
    real w0, k, a0;

    for (int index = 0; index < ROWS; index++) begin
      w0 = 2.0*PI*f0_hz[index]/RC_SCALE;
      if (w0*STEP_S >= PI)
        $fatal(1, "rosbiq_filter: f0 of %g Hz is above half the step rate", f0_hz[index]/RC_SCALE);
      k = $tan(0.5*w0*STEP_S);
      a0 = 1.0 + k/q[index] + k*k;
      b0[index] = gain[index]*k*k/a0;
      a1[index] = 2.0*(k*k - 1.0)/a0;
      a2[index] = (1.0 - k/q[index] + k*k)/a0;
    end
  endtask

  // One section's step and its cubic, from x at its input to x at its output. The step tasks
  // are static and take scalar states, which runs faster in vvp than arrays and loops.
  task advance(input int index, inout real x, inout real state1, inout real state2);
    real v, bx;
    bx = b0[index]*x;
    v = bx + state1;
    state1 = 2.0*bx - a1[index]*v + state2;
    state2 = bx - a2[index]*v;
    x = v + a3[index]*v*v*v;
  endtask

  task step();
    int  code;
    real x;

    // Unknown pins give NaN outputs and leave the state alone. The XOR reduction stands in
    // for $isunknown, which Icarus 13 gets wrong on a concatenation inside a task.
    if ((^{range, trim2, trim1, trim0}) === 1'bx) begin
      outp = 0.0/0.0;
      outn = 0.0/0.0;
      return;
    end

    code = {trim2, trim1, trim0};
    x = inp - inn;
    advance(row_index(1, range, code), x, state1_s1, state2_s1);
    advance(row_index(2, range, code), x, state1_s2, state2_s2);
    advance(row_index(3, range, code), x, state1_s3, state2_s3);
    outp = VCM + 0.5*x;
    outn = VCM - 0.5*x;
  endtask

  initial begin
    read_parameters();
    discretise();
    state1_s1 = 0.0;
    state2_s1 = 0.0;
    state1_s2 = 0.0;
    state2_s2 = 0.0;
    state1_s3 = 0.0;
    state2_s3 = 0.0;
    outp = VCM;
    outn = VCM;
    forever #(STEP_S*1.0e9) step();
  end

endmodule
