`timescale 1ns / 1ps

// Self-checking testbench of the ROSBIQ model at one parameter file and trim code
module rosbiq_filter_tb #(parameter string PARAM_FILE = "rosbiq_params.txt",
                          parameter int    CODE       = 4);

  // Limits
  localparam real GAIN_MIN_DB      = -1.0;
  localparam real GAIN_MAX_DB      = 1.0;
  localparam real FC_5M_MIN_HZ     = 4.6e6;
  localparam real FC_5M_MAX_HZ     = 5.4e6;
  localparam real FC_2M5_MIN_HZ    = 2.3e6;
  localparam real FC_2M5_MAX_HZ    = 2.7e6;
  localparam real ATTEN_MIN_DB     = 35.0;
  localparam real RIPPLE_MAX_DB    = 1.5;
  localparam real RANGE_RATIO      = 0.5;
  localparam real RANGE_RATIO_TOL  = 0.05;     // relative
  localparam real OUTPUT_CM_TOL_V  = 1.0e-6;
  localparam real IM3_TOL_DB       = 1.0;
  localparam real IM3_FLOOR_DBC    = -200.0;   // products below it count as none
  localparam real TAIL_MAX         = 1.0e-10;  // impulse response at the record's end, of its peak

  // Stimulus and measurement
  localparam real STEP_S        = 1.0e-9;
  localparam real VCM           = 0.85;
  localparam real RC_SCALE      = 1.0;
  localparam int  RECORD        = 32000;       // longest impulse record
  localparam int  TAIL          = 1000;
  localparam int  WINDOW        = 5000;        // one period of the two tones' 200 kHz grid
  localparam real IMPULSE_V     = 1.0e-2;
  localparam real DC_STEP_V     = 1.0e-2;
  localparam real FC_RESOLUTION = 1.0e-5;
  localparam int  RIPPLE_POINTS = 80;
  localparam real TONE_V        = 0.15;
  localparam real F1_HZ         = 1.0e6;
  localparam real F2_HZ         = 1.2e6;
  localparam real PI            = 3.14159265358979323846;

  real  inp, inn, outp, outn;
  logic range_pin, trim2, trim1, trim0;

  rosbiq_filter #(.PARAM_FILE(PARAM_FILE), .RC_SCALE(RC_SCALE), .VCM(VCM), .STEP_S(STEP_S)) dut (
    .inp(inp), .inn(inn), .range(range_pin), .trim2(trim2), .trim1(trim1), .trim0(trim0),
    .outp(outp), .outn(outn));

  real record [0:RECORD-1];
  int  record_length;
  int  settle [0:1];
  int  samples, bad_samples, failures;

  // Rows at CODE in the 5 MHz range, for the implied IM3
  real row_f0 [1:3];
  real row_q [1:3];
  real row_gain [1:3];
  real row_a3 [1:3];

  function bit is_finite(real x);
    return (x - x) == 0.0;
  endfunction

  function automatic real db(real ratio);
    return 20.0*$log10(ratio > 1.0e-300 ? ratio : 1.0e-300);
  endfunction

  function automatic real nominal_hz(int range_bit);
    return 5.0e6/(1 + range_bit);
  endfunction

  function automatic string label(int range_bit);
    return range_bit ? "2m5" : "5m";
  endfunction

  task automatic report(string name, real measured, string unit, string limit, bit pass);
    $display("%-16s %-14.7g %-4s %-34s %s", name, measured, unit, limit, pass ? "PASS" : "FAIL");
    if (!pass)
      failures++;
  endtask

  task automatic set_pins(int range_bit, int code);
    range_pin = range_bit;
    {trim2, trim1, trim0} = code;
  endtask

  // One model step. The input is set half a step before the model samples it, and the
  // output is read half a step after.
  task drive(real differential, output real response);
    inp = VCM + 0.5*differential;
    inn = VCM - 0.5*differential;
    #(STEP_S*1.0e9);
    response = outp - outn;
    if (samples > 0 && !(is_finite(outp) && is_finite(outn)))
      bad_samples++;
    samples++;
  endtask

  // |sum of record[n]*exp(-j*w*n)| by the Goertzel recursion. The loop takes two samples a
  // pass with the states trading places, which halves the loop overhead in vvp.
  function real magnitude(real f_hz);
    real w, c, s1, s2;
    w = 2.0*PI*f_hz*STEP_S;
    c = 2.0*$cos(w);
    s1 = 0.0;
    s2 = 0.0;
    for (int n = 0; n < record_length; n += 2) begin
      s2 = record[n] + c*s1 - s2;
      s1 = record[n+1] + c*s2 - s1;
    end
    return $sqrt((s1 - 0.5*c*s2)*(s1 - 0.5*c*s2) + $sin(w)*s2*$sin(w)*s2);
  endfunction

  // Every frequency response is the DFT of the model's own response to an impulse of IMPULSE_V
  // for one step. No section output then goes above about 0.3 mV, so the cubics add nothing
  // that the measurements can see. The record runs until a block of TAIL samples stays below
  // TAIL_MAX of the peak, and the last block's ratio is returned, so a record that never
  // decays shows up.
  task automatic record_impulse(int range_bit, int code, output real tail_ratio);
    real y, peak, tail;

    set_pins(range_bit, code);
    peak = 0.0;
    tail_ratio = 1.0;
    record_length = 0;
    while (record_length < RECORD && !(tail_ratio <= TAIL_MAX)) begin
      tail = 0.0;
      for (int n = record_length; n < record_length + TAIL; n++) begin
        drive(n == 0 ? IMPULSE_V : 0.0, y);
        record[n] = y/IMPULSE_V;
        if ($abs(record[n]) > peak)
          peak = $abs(record[n]);
        if ($abs(record[n]) > tail)
          tail = $abs(record[n]);
      end
      record_length += TAIL;
      tail_ratio = peak > 0.0 ? tail/peak : 1.0;
    end
  endtask

  // -3 dB point of the recorded response: octave steps bracket it, then bisection in log f
  function automatic real cutoff_hz(int range_bit);
    real level, low, high, middle;

    level = magnitude(0.0)*$pow(10.0, -3.0/20.0);
    low = nominal_hz(range_bit)/16.0;
    while (magnitude(low) <= level && low > 1.0e3)
      low = low/2.0;
    if (magnitude(low) <= level)
      return 0.0;
    high = 2.0*low;
    while (magnitude(high) > level && high < 0.1/STEP_S) begin
      low = high;
      high = 2.0*high;
    end
    while (high > low*(1.0 + FC_RESOLUTION)) begin
      middle = $sqrt(low*high);
      if (magnitude(middle) > level)
        low = middle;
      else
        high = middle;
    end
    return $sqrt(low*high);
  endfunction

  // Largest deviation from DC gain on a grid to 0.8 of the nominal cutoff, band edge included
  function automatic real ripple_db(int range_bit);
    real dc, deviation, worst;
    dc = magnitude(0.0);
    worst = 0.0;
    for (int i = 0; i <= RIPPLE_POINTS; i++) begin
      deviation = $abs(db(magnitude(0.8*nominal_hz(range_bit)*i/RIPPLE_POINTS)/dc));
      if (deviation > worst)
        worst = deviation;
    end
    return worst;
  endfunction

  // Complex arithmetic for the implied IM3
  task automatic multiply(inout real re, inout real im, input real by_re, input real by_im);
    real product_re;
    product_re = re*by_re - im*by_im;
    im = re*by_im + im*by_re;
    re = product_re;
  endtask

  task automatic section_response(int section, real f_hz, output real re, output real im);
    real x, real_part, imag_part, denominator;
    x = f_hz*RC_SCALE/row_f0[section];
    real_part = 1.0 - x*x;
    imag_part = x/row_q[section];
    denominator = real_part*real_part + imag_part*imag_part;
    re = row_gain[section]*real_part/denominator;
    im = -row_gain[section]*imag_part/denominator;
  endtask

  task automatic read_rows();
    int    fd, count, found, section, range_bit, code;
    real   f0, q, gain, a3;
    string line;

    fd = $fopen(PARAM_FILE, "r");
    if (fd == 0)
      $fatal(1, "rosbiq_filter_tb: cannot open %s", PARAM_FILE);
    found = 0;
    while ($fgets(line, fd) > 0) begin
      count = $sscanf(line, "%d %d %d %f %f %f %f", section, range_bit, code, f0, q, gain, a3);
      if (count == 7 && range_bit == 0 && code == CODE && section >= 1 && section <= 3) begin
        row_f0[section] = f0;
        row_q[section] = q;
        row_gain[section] = gain;
        row_a3[section] = a3;
        found++;
      end
    end
    $fclose(fd);
    if (found != 3)
      $fatal(1, "rosbiq_filter_tb: %0d rows for range 0, code %0d in %s, expected 3", found, CODE, PARAM_FILE);
  endtask

  // Tone phasors pass through each section, its cubic adds (3/4)*a3*X1^2*conj(X2) at 2*f1 - f2
  // and (3/4)*a3*X2^2*conj(X1) at 2*f2 - f1, and later sections carry those products on.
  task automatic implied_im3(output real low_dbc, output real high_dbc);
    real x1_re, x1_im, x2_re, x2_im, low_re, low_im, high_re, high_im;
    real h_re, h_im, square_re, square_im, smaller;

    x1_re = TONE_V;
    x1_im = 0.0;
    x2_re = TONE_V;
    x2_im = 0.0;
    low_re = 0.0;
    low_im = 0.0;
    high_re = 0.0;
    high_im = 0.0;
    for (int section = 1; section <= 3; section++) begin
      section_response(section, F1_HZ, h_re, h_im);
      multiply(x1_re, x1_im, h_re, h_im);
      section_response(section, F2_HZ, h_re, h_im);
      multiply(x2_re, x2_im, h_re, h_im);
      section_response(section, 2.0*F1_HZ - F2_HZ, h_re, h_im);
      multiply(low_re, low_im, h_re, h_im);
      section_response(section, 2.0*F2_HZ - F1_HZ, h_re, h_im);
      multiply(high_re, high_im, h_re, h_im);

      square_re = x1_re;
      square_im = x1_im;
      multiply(square_re, square_im, x1_re, x1_im);
      multiply(square_re, square_im, x2_re, -x2_im);
      low_re += 0.75*row_a3[section]*square_re;
      low_im += 0.75*row_a3[section]*square_im;

      square_re = x2_re;
      square_im = x2_im;
      multiply(square_re, square_im, x2_re, x2_im);
      multiply(square_re, square_im, x1_re, -x1_im);
      high_re += 0.75*row_a3[section]*square_re;
      high_im += 0.75*row_a3[section]*square_im;
    end

    smaller = $sqrt(x1_re*x1_re + x1_im*x1_im);
    if ($sqrt(x2_re*x2_re + x2_im*x2_im) < smaller)
      smaller = $sqrt(x2_re*x2_re + x2_im*x2_im);
    low_dbc = db($sqrt(low_re*low_re + low_im*low_im)/smaller);
    high_dbc = db($sqrt(high_re*high_re + high_im*high_im)/smaller);
  endtask

  task automatic check_im3(string name, real measured, real implied);
    if (implied < IM3_FLOOR_DBC)
      report(name, measured, "dBc", $sformatf("below %.0f (no cubic)", IM3_FLOOR_DBC),
             measured < IM3_FLOOR_DBC);
    else
      report(name, measured, "dBc", $sformatf("%.3f +- %.1f (implied)", implied, IM3_TOL_DB),
             $abs(measured - implied) <= IM3_TOL_DB);
  endtask

  real fc [0:1][0:7];
  real dc_impulse [0:1];
  real ripple [0:1];
  real atten [0:1];
  real gain_db [0:1];
  real output_cm [0:1];
  real worst_tail, tail_ratio, y, t;
  real tone1, tone2, smaller, im3_low, im3_high, implied_low, implied_high;
  real worst_step, step_ratio, worst_ratio, ratio;
  bit  steps_fall, ratios_hold;

  initial begin
    failures = 0;
    samples = 0;
    bad_samples = 0;
    if (CODE < 0 || CODE > 7)
      $fatal(1, "rosbiq_filter_tb: CODE %0d is not a trim code", CODE);
    set_pins(0, CODE);
    inp = VCM;
    inn = VCM;
    #(0.5*STEP_S*1.0e9);
    read_rows();

    // Impulse response at every range and code. Each later run settles for twice the
    // longest record of its range.
    worst_tail = 0.0;
    settle[0] = 0;
    settle[1] = 0;
    for (int range_bit = 0; range_bit <= 1; range_bit++) begin
      for (int code = 0; code <= 7; code++) begin
        record_impulse(range_bit, code, tail_ratio);
        if (!(tail_ratio <= worst_tail))
          worst_tail = tail_ratio;
        if (record_length > settle[range_bit])
          settle[range_bit] = record_length;
        fc[range_bit][code] = cutoff_hz(range_bit);
        if (code == CODE) begin
          dc_impulse[range_bit] = magnitude(0.0);
          ripple[range_bit] = ripple_db(range_bit);
          atten[range_bit] = -db(magnitude(2.0*nominal_hz(range_bit))/dc_impulse[range_bit]);
        end
      end
    end

    // Small DC step at CODE
    for (int range_bit = 0; range_bit <= 1; range_bit++) begin
      set_pins(range_bit, CODE);
      for (int n = 0; n < 2*settle[range_bit]; n++)
        drive(DC_STEP_V, y);
      gain_db[range_bit] = db($abs(y)/DC_STEP_V);
      output_cm[range_bit] = 0.5*(outp + outn) - VCM;
    end

    // Two tones at full scale, 5 MHz range
    set_pins(0, CODE);
    for (int n = 0; n < 2*settle[0] + WINDOW; n++) begin
      t = n*STEP_S;
      drive(TONE_V*($cos(2.0*PI*F1_HZ*t) + $cos(2.0*PI*F2_HZ*t)), y);
      if (n >= 2*settle[0])
        record[n - 2*settle[0]] = y;
    end
    record_length = WINDOW;
    tone1 = 2.0*magnitude(F1_HZ)/WINDOW;
    tone2 = 2.0*magnitude(F2_HZ)/WINDOW;
    smaller = tone1 < tone2 ? tone1 : tone2;
    im3_low = db(2.0*magnitude(2.0*F1_HZ - F2_HZ)/WINDOW/smaller);
    im3_high = db(2.0*magnitude(2.0*F2_HZ - F1_HZ)/WINDOW/smaller);
    implied_im3(implied_low, implied_high);

    // Checks
    for (int range_bit = 0; range_bit <= 1; range_bit++)
      report({"gain_", label(range_bit)}, gain_db[range_bit], "dB",
             $sformatf("%.1f to %.1f", GAIN_MIN_DB, GAIN_MAX_DB),
             gain_db[range_bit] >= GAIN_MIN_DB && gain_db[range_bit] <= GAIN_MAX_DB);
    for (int range_bit = 0; range_bit <= 1; range_bit++)
      report({"output_cm_", label(range_bit)}, 1.0e3*output_cm[range_bit], "mV",
             $sformatf("within %.3f of vcm", 1.0e3*OUTPUT_CM_TOL_V),
             $abs(output_cm[range_bit]) <= OUTPUT_CM_TOL_V);
    report("cutoff_5m", fc[0][CODE]/1.0e6, "MHz",
           $sformatf("%.2f to %.2f", FC_5M_MIN_HZ/1.0e6, FC_5M_MAX_HZ/1.0e6),
           fc[0][CODE] >= FC_5M_MIN_HZ && fc[0][CODE] <= FC_5M_MAX_HZ);
    report("cutoff_2m5", fc[1][CODE]/1.0e6, "MHz",
           $sformatf("%.2f to %.2f", FC_2M5_MIN_HZ/1.0e6, FC_2M5_MAX_HZ/1.0e6),
           fc[1][CODE] >= FC_2M5_MIN_HZ && fc[1][CODE] <= FC_2M5_MAX_HZ);
    for (int range_bit = 0; range_bit <= 1; range_bit++)
      report({"atten_", label(range_bit)}, atten[range_bit], "dB",
             $sformatf("at least %.1f at %.1f MHz", ATTEN_MIN_DB, 2.0*nominal_hz(range_bit)/1.0e6),
             atten[range_bit] >= ATTEN_MIN_DB);
    for (int range_bit = 0; range_bit <= 1; range_bit++)
      report({"ripple_", label(range_bit)}, ripple[range_bit], "dB",
             $sformatf("at most %.1f to %.1f MHz", RIPPLE_MAX_DB, 0.8*nominal_hz(range_bit)/1.0e6),
             ripple[range_bit] <= RIPPLE_MAX_DB);

    // Every code step lowers the cutoff
    for (int range_bit = 0; range_bit <= 1; range_bit++) begin
      steps_fall = 1;
      worst_step = 0.0;
      for (int code = 0; code < 7; code++) begin
        step_ratio = fc[range_bit][code+1]/fc[range_bit][code];
        steps_fall &= fc[range_bit][code+1] < fc[range_bit][code];
        if (step_ratio > worst_step)
          worst_step = step_ratio;
      end
      report({"trim_order_", label(range_bit)}, worst_step, "",
             "fc(code+1)/fc(code) below 1", steps_fall);
    end

    // The 2.5 MHz range at half the 5 MHz range's cutoff
    ratios_hold = 1;
    worst_ratio = RANGE_RATIO;
    for (int code = 0; code <= 7; code++) begin
      ratio = fc[1][code]/fc[0][code];
      ratios_hold &= $abs(ratio/RANGE_RATIO - 1.0) <= RANGE_RATIO_TOL;
      if ($abs(ratio - RANGE_RATIO) > $abs(worst_ratio - RANGE_RATIO))
        worst_ratio = ratio;
    end
    report("range_ratio", worst_ratio, "",
           $sformatf("%.4f to %.4f at every code", RANGE_RATIO*(1.0 - RANGE_RATIO_TOL),
                     RANGE_RATIO*(1.0 + RANGE_RATIO_TOL)), ratios_hold);

    check_im3("im3_low_5m", im3_low, implied_low);
    check_im3("im3_high_5m", im3_high, implied_high);
    report("impulse_tail", worst_tail, "", $sformatf("at most %.0e of the peak", TAIL_MAX),
           worst_tail <= TAIL_MAX);
    report("finite_outputs", bad_samples, "", "0 NaN or infinite samples", bad_samples == 0);

    $display("model_fc_5m_hz = %.1f", fc[0][CODE]);
    $display("model_fc_2m5_hz = %.1f", fc[1][CODE]);
    $display("failures = %0d", failures);
    if (failures > 0)
      $fatal(1, "rosbiq_filter_tb: %0d checks failed", failures);
    $finish;
  end

endmodule
