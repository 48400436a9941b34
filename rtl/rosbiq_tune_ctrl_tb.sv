`timescale 1ns / 1ps

// Self-checking testbench of the tuning loop's logic with the replica, comparator and filter models
module rosbiq_tune_ctrl_tb #(
  parameter      PARAM_FILE = "tune_params.txt",
  parameter real MAIN       = 0.7896,
  parameter real STEP       = 1.0698,
  // RC product over the passive value at which the filter sits at 5 MHz: code 3's level
  // times 5.036/5, from the ac bench at tt on commit 62308c8 (code 3, 5.036 MHz)
  parameter real TARGET     = 0.9737
);

  localparam real PERIOD_NS = 31.25;
  localparam int  WAIT      = 64;
  localparam int  RESET     = 8;
  localparam int  M         = 64;
  localparam int  RUN_PERIODS = WAIT + 3*(RESET + M + 3);

  // Dies: on every level, 0.2% either side of every boundary, and a sweep of the corners' span
  localparam int  LEVELS       = 8;
  localparam int  BOUNDARIES   = 7;
  localparam int  SWEEP        = 23;
  localparam int  DIES         = LEVELS + 2*BOUNDARIES + SWEEP;
  localparam real OFFSET       = 0.002;
  localparam real SWEEP_FIRST  = 0.75;
  localparam real SWEEP_LAST   = 1.30;

  // Filter models and the tone at the nominal cutoff
  localparam real FILTER_STEP_S = 5.0e-9;
  localparam real SAMPLE_NS     = 5.0;
  localparam real TONE_HZ       = 5.0e6;
  localparam real TONE_VPP      = 0.1;   // differential
  localparam real SETTLE_NS     = 3000.0;
  localparam int  TONE_PERIODS  = 10;
  localparam real GAIN_TOL_DB   = 0.005;
  localparam real PI            = 3.14159265358979323846;

  // A clock gap of 0.6 us in the first window, and the whole bench's time limit
  localparam real GAP_NS     = 600.0;
  localparam real TIMEOUT_NS = 1.0e6;

  function automatic real level(input int code);
    return MAIN * STEP ** code;
  endfunction

  function automatic real die_rc(input int index);
    int boundary;
    if (index < LEVELS)
      return TARGET / level(index);
    if (index < LEVELS + 2*BOUNDARIES) begin
      boundary = (index - LEVELS) / 2;
      return TARGET / (level(boundary) * STEP ** 0.5)
             * ((index - LEVELS) % 2 ? 1.0 + OFFSET : 1.0 - OFFSET);
    end
    return SWEEP_FIRST + (index - LEVELS - 2*BOUNDARIES) * (SWEEP_LAST - SWEEP_FIRST) / (SWEEP - 1);
  endfunction

  function automatic string die_case(input int index);
    if (index < LEVELS)
      return $sformatf("on level %0d", index);
    if (index < LEVELS + 2*BOUNDARIES)
      return $sformatf("boundary %0d/%0d %0s", (index - LEVELS) / 2, (index - LEVELS) / 2 + 1,
                       (index - LEVELS) % 2 ? "+0.2%" : "-0.2%");
    return "sweep";
  endfunction

  // The code whose level is nearest the target's, in ratio
  function automatic int nearest_code(input real rc);
    int  best;
    real error, best_error;
    best = 0;
    best_error = 1.0e9;
    for (int code = 0; code < 8; code++) begin
      error = $ln(rc * level(code) / TARGET);
      error = error < 0 ? -error : error;
      if (error < best_error) begin
        best = code;
        best_error = error;
      end
    end
    return best;
  endfunction

  function automatic real db(input real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  int failures;

  task automatic check(input string name, input bit pass);
    if (!pass) begin
      failures++;
      $display("FAIL %0s at %0t", name, $time);
    end
  endtask

  task automatic shown(input string name, input bit pass);
    if (pass)
      $display("pass %0s", name);
    check(name, pass);
  endtask

  // Clocks
  logic clk = 1'b0;
  logic clock_hold = 1'b0;
  logic seq_clk;

  always #(PERIOD_NS / 2) clk = ~clk;
  assign seq_clk = clk && !clock_hold;

  // Tone and sampling
  real  tone_p = 0.85, tone_n = 0.85;
  bit   measuring = 1'b0;
  event sample;

  initial begin
    #(SAMPLE_NS / 2);
    forever begin
      tone_p = 0.85 + 0.25 * TONE_VPP * $sin(2.0 * PI * TONE_HZ * $realtime * 1.0e-9);
      tone_n = 1.70 - tone_p;
      -> sample;
      #(SAMPLE_NS);
    end
  end

  // Amplitude of the tone at a filter output, over a whole number of periods
  function automatic real amplitude(input real in_phase, input real quadrature, input int samples);
    return 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / samples;
  endfunction

  // Dies
  logic die_rst_n = 1'b0;
  logic checking = 1'b0;
  real  reference_db [0:2];

  // A die whose nearest level lies within half a step of the target, away from the ends
  function automatic bit nearest_inside(input real rc);
    real error;
    error = $ln(rc * level(nearest_code(rc)) / TARGET);
    return error <= 0.5 * $ln(STEP) && error >= -0.5 * $ln(STEP);
  endfunction

  logic die_tune = 1'b0;

  genvar die;
  for (die = 0; die < DIES; die++) begin : dies
    localparam real RC = die_rc(die);

    logic run, int_reset, int_step, strobe, trial2, trial1, trial0, cmp, done;
    logic code2, code1, code0;
    real  rc = RC;
    real  outp, outn;
    real  in_phase = 0.0, quadrature = 0.0;
    int   samples = 0;
    int   window_errors = 0;
    int   run_periods = 0;

    rosbiq_tune_ctrl #(.WAIT(WAIT), .RESET(RESET), .M(M)) dut (
      .clk(clk), .rst_n(die_rst_n), .tune(die_tune), .auto(1'b1), .cmp(cmp),
      .trim2(1'b1), .trim1(1'b0), .trim0(1'b0),
      .run(run), .int_reset(int_reset), .int_step(int_step), .strobe(strobe),
      .trial2(trial2), .trial1(trial1), .trial0(trial0), .done(done),
      .code2(code2), .code1(code1), .code0(code0));

    rosbiq_tune_replica_model #(.MAIN(MAIN), .STEP(STEP), .TARGET(TARGET), .PERIOD_NS(PERIOD_NS), .M(M))
      replica (.rc_product(rc), .run(run), .int_reset(int_reset), .int_step(int_step), .strobe(strobe),
               .trial2(trial2), .trial1(trial1), .trial0(trial0), .cmp(cmp));

    rosbiq_filter #(.PARAM_FILE(PARAM_FILE), .RC_SCALE(RC / TARGET), .STEP_S(FILTER_STEP_S)) filter (
      .inp(tone_p), .inn(tone_n), .range(1'b0), .trim2(code2), .trim1(code1), .trim0(code0),
      .outp(outp), .outn(outn));

    always @(posedge clk)
      if (run === 1'b1)
        run_periods++;

    always @(posedge strobe)
      if (replica.window_ns < M * PERIOD_NS - 0.001 || replica.window_ns > M * PERIOD_NS + 0.001)
        window_errors++;

    always @(sample)
      if (measuring) begin
        in_phase += (outp - outn) * $sin(2.0 * PI * TONE_HZ * $realtime * 1.0e-9);
        quadrature += (outp - outn) * $cos(2.0 * PI * TONE_HZ * $realtime * 1.0e-9);
        samples++;
      end

    // Checks, one die after the other so that the lines come out in order
    initial begin
      int  code, expected;
      real error, gain;

      wait (checking);
      #(die + 1);
      code = {code2, code1, code0};
      expected = nearest_code(RC);
      error = $ln(RC * level(code) / TARGET);
      gain = db(amplitude(in_phase, quadrature, samples) / (0.5 * TONE_VPP));
      $display("%-4d %-18s %-8.5f %-8d %-5d %-+9.2f %-9.3f", die, die_case(die), RC, expected, code,
               100.0 * ($exp(-error) - 1.0), gain);

      check($sformatf("die %0d: code %0d, expected %0d", die, code, expected), code == expected);
      check($sformatf("die %0d: outputs after the run", die),
            done === 1'b1 && run === 1'b0 && int_reset === 1'b1 && int_step === 1'b0 && strobe === 1'b0);
      check($sformatf("die %0d: %0d decisions", die, replica.decisions), replica.decisions == 3);
      check($sformatf("die %0d: replica protocol", die), replica.errors == 0);
      check($sformatf("die %0d: a window other than M periods", die), window_errors == 0);
      check($sformatf("die %0d: run lasted %0d periods", die, run_periods), run_periods == RUN_PERIODS);

      // A die whose level lies within half a step must reach the filter within half a step
      if (nearest_inside(RC))
        check($sformatf("die %0d: gain %.3f dB at 5 MHz outside %.3f to %.3f dB", die, gain,
                        reference_db[0], reference_db[2]),
              gain > reference_db[0] - GAIN_TOL_DB && gain < reference_db[2] + GAIN_TOL_DB);
      if (die < LEVELS)
        check($sformatf("die %0d: gain %.3f dB on its level, %.3f dB expected", die, gain, reference_db[1]),
              gain > reference_db[1] - GAIN_TOL_DB && gain < reference_db[1] + GAIN_TOL_DB);
    end
  end

  // Reference filters with their cutoff half a step below, on and half a step above 5 MHz
  function automatic real reference_rc(input int index);
    return TARGET * STEP ** (0.5 * (1 - index)) / level(3);
  endfunction

  genvar reference;
  for (reference = 0; reference < 3; reference++) begin : references
    real outp, outn;
    real in_phase = 0.0, quadrature = 0.0;
    int  samples = 0;

    rosbiq_filter #(.PARAM_FILE(PARAM_FILE), .RC_SCALE(reference_rc(reference) / TARGET), .STEP_S(FILTER_STEP_S)) filter (
      .inp(tone_p), .inn(tone_n), .range(1'b0), .trim2(1'b0), .trim1(1'b1), .trim0(1'b1),
      .outp(outp), .outn(outn));

    always @(sample)
      if (measuring) begin
        in_phase += (outp - outn) * $sin(2.0 * PI * TONE_HZ * $realtime * 1.0e-9);
        quadrature += (outp - outn) * $cos(2.0 * PI * TONE_HZ * $realtime * 1.0e-9);
        samples++;
      end

    always @(negedge measuring)
      reference_db[reference] = db(amplitude(in_phase, quadrature, samples) / (0.5 * TONE_VPP));
  end

  bit sweep_finished = 1'b0;

  initial begin : sweep_run
    $display("levels main %.12f step %.12f", MAIN, STEP);
    repeat (3) @(negedge clk);
    die_rst_n = 1'b1;
    repeat (4) @(negedge clk);
    die_tune = 1'b1;
    repeat (RUN_PERIODS + 8) @(negedge clk);
    #(SETTLE_NS);
    measuring = 1'b1;
    #(TONE_PERIODS * 1.0e9 / TONE_HZ);
    measuring = 1'b0;
    #1;
    $display("reference gain at 5 MHz: %.3f dB (cutoff half a step low), %.3f dB (on 5 MHz), %.3f dB (half a step high)",
             reference_db[0], reference_db[1], reference_db[2]);
    check("reference gains in order", reference_db[0] < reference_db[1] && reference_db[1] < reference_db[2]);
    $display("%-4s %-18s %-8s %-8s %-5s %-9s %-9s", "die", "case", "rc", "expected", "code", "cutoff_%", "gain_db");
    checking = 1'b1;
    #(DIES + 2);
    sweep_finished = 1'b1;
  end

  // Sequences on one more die, with its own reset, pins and clock
  logic seq_rst_n = 1'b0, seq_tune = 1'b0, seq_auto = 1'b1;
  logic [2:0] seq_trim = 3'd5;
  real  seq_rc = 1.0;
  logic seq_run, seq_int_reset, seq_int_step, seq_strobe, seq_cmp, seq_done;
  logic seq_trial2, seq_trial1, seq_trial0, seq_code2, seq_code1, seq_code0;
  logic [2:0] seq_code;
  bit   sequence_finished = 1'b0;

  rosbiq_tune_ctrl #(.WAIT(WAIT), .RESET(RESET), .M(M)) seq_dut (
    .clk(seq_clk), .rst_n(seq_rst_n), .tune(seq_tune), .auto(seq_auto), .cmp(seq_cmp),
    .trim2(seq_trim[2]), .trim1(seq_trim[1]), .trim0(seq_trim[0]),
    .run(seq_run), .int_reset(seq_int_reset), .int_step(seq_int_step), .strobe(seq_strobe),
    .trial2(seq_trial2), .trial1(seq_trial1), .trial0(seq_trial0), .done(seq_done),
    .code2(seq_code2), .code1(seq_code1), .code0(seq_code0));

  rosbiq_tune_replica_model #(.MAIN(MAIN), .STEP(STEP), .TARGET(TARGET), .PERIOD_NS(PERIOD_NS), .M(M))
    seq_replica (.rc_product(seq_rc), .run(seq_run), .int_reset(seq_int_reset), .int_step(seq_int_step),
                 .strobe(seq_strobe), .trial2(seq_trial2), .trial1(seq_trial1), .trial0(seq_trial0),
                 .cmp(seq_cmp));

  assign seq_code = {seq_code2, seq_code1, seq_code0};

  // Code changes, and whether each came with done rising
  int   code_changes = 0, changes_at_done = 0, run_starts = 0;
  logic [2:0] last_code;
  logic last_done, last_run;

  always @(posedge clk) begin
    #1;
    if (seq_code !== last_code) begin
      code_changes++;
      if (seq_done === 1'b1 && last_done === 1'b0)
        changes_at_done++;
    end
    if (seq_run === 1'b1 && last_run !== 1'b1)
      run_starts++;
    last_code = seq_code;
    last_done = seq_done;
    last_run = seq_run;
  end

  // rc of a die exactly on a level
  function automatic real on_level(input int code);
    return TARGET / level(code);
  endfunction

  task automatic periods(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic tune_edge();
    seq_tune = 1'b0;
    periods(4);
    seq_tune = 1'b1;
  endtask

  // Waits for done, and gives up after two runs' time
  task automatic wait_done(input string name);
    int waited;
    waited = 0;
    while (seq_done !== 1'b1 && waited < 2 * RUN_PERIODS) begin
      periods(1);
      waited++;
    end
    shown($sformatf("%0s: done within two runs", name), seq_done === 1'b1);
    periods(2);
  endtask

  task automatic idle_outputs(input string name);
    shown($sformatf("%0s: idle outputs", name), seq_run === 1'b0 && seq_int_reset === 1'b1
          && seq_int_step === 1'b0 && seq_strobe === 1'b0);
  endtask

  initial begin : sequences
    int changes, at_done, starts;

    // auto high before any run gives the trim pins
    periods(3);
    seq_rst_n = 1'b1;
    periods(4);
    shown("after reset: code follows trim with auto high", seq_code === 3'd5);
    shown("after reset: done low", seq_done === 1'b0);
    idle_outputs("after reset");
    seq_trim = 3'd2;
    periods(4);
    shown("after reset: code follows a trim change", seq_code === 3'd2);

    // First run: trim pins until done, then the loop's code
    seq_rc = on_level(6);
    changes = code_changes;
    at_done = changes_at_done;
    tune_edge();
    periods(5);
    shown("first run: run high within five periods of tune", seq_run === 1'b1);
    shown("first run: done low during the run", seq_done === 1'b0);
    shown("first run: trim pins during the run", seq_code === 3'd2);
    wait_done("first run");
    shown("first run: loop code 6 at done", seq_code === 3'd6);
    shown("first run: code changed once, at done", code_changes - changes == 1 && changes_at_done - at_done == 1);
    idle_outputs("first run");

    // auto low gives the trim pins back, and high the loop's code again
    seq_auto = 1'b0;
    periods(4);
    shown("auto low: trim pins", seq_code === 3'd2 && seq_done === 1'b1);
    seq_auto = 1'b1;
    periods(4);
    shown("auto high: loop code", seq_code === 3'd6);

    // Re-run with a tune edge in its middle: the old code stays and changes once, at done
    seq_rc = on_level(1);
    changes = code_changes;
    at_done = changes_at_done;
    starts = run_starts;
    tune_edge();
    periods(RUN_PERIODS/2);
    shown("re-run: old code during the run", seq_code === 3'd6 && seq_done === 1'b0);
    seq_tune = 1'b0;
    periods(3);
    seq_tune = 1'b1;
    wait_done("re-run");
    shown("re-run: loop code 1 at done", seq_code === 3'd1);
    shown("re-run: code changed once, at done", code_changes - changes == 1 && changes_at_done - at_done == 1);
    periods(RUN_PERIODS);
    shown("re-run: the tune edge inside the run started no other run", run_starts - starts == 1 && seq_run === 1'b0);

    // Reset during a run ends it with done and valid low
    seq_rc = on_level(4);
    tune_edge();
    periods(RUN_PERIODS/2);
    #(PERIOD_NS / 3) seq_rst_n = 1'b0;
    #1;
    shown("reset in a run: run and done low at once", seq_run === 1'b0 && seq_done === 1'b0);
    periods(3);
    seq_tune = 1'b0;
    seq_rst_n = 1'b1;
    periods(4);
    shown("reset in a run: done stays low", seq_done === 1'b0);
    shown("reset in a run: valid cleared, trim pins with auto high", seq_code === 3'd2);
    idle_outputs("reset in a run");
    tune_edge();
    wait_done("after the reset");
    shown("after the reset: loop code 4", seq_code === 3'd4);

    // A tune pin already high when reset is released starts no run
    starts = run_starts;
    seq_rst_n = 1'b0;
    periods(2);
    seq_rst_n = 1'b1;
    periods(20);
    shown("tune high through reset: no run", run_starts == starts && seq_run === 1'b0);

    // A clock gap inside the MSB window lengthens it, and the die on level 0 ends on code 4
    seq_rc = on_level(0);
    tune_edge();
    periods(WAIT + RESET + 30);
    clock_hold = 1'b1;
    #(GAP_NS);
    @(negedge clk) clock_hold = 1'b0;
    wait_done("clock gap");
    shown($sformatf("clock gap: code %0d, 4 from the lengthened window", seq_code), seq_code === 3'd4);

    sequence_finished = 1'b1;
  end

  // Summary
  initial begin
    wait (sweep_finished && sequence_finished);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(TIMEOUT_NS);
    $display("testbench timed out at %0t", $time);
    $fatal(1);
  end

endmodule
