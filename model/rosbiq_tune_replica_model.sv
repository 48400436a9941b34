`timescale 1ns / 1ps

// Replica integrator and comparator of the tuning loop as an ideal integrator of real time.
// The output grows with the time that int_step is actually high over the trial's RC, so a
// gap in the clock lengthens the window exactly as it would on the chip. The comparator
// decides at the rising edge of strobe against a threshold whose RC sits half a trim step
// above TARGET, and holds its output until the next strobe. It counts its own protocol errors.
module rosbiq_tune_replica_model #(
  parameter real MAIN      = 0.7896,
  parameter real STEP      = 1.0698,
  parameter real TARGET    = 1.0,
  parameter real PERIOD_NS = 31.25,
  parameter int  M         = 64,
  parameter real DECIDE_NS = 10.0
) (
  input  real  rc_product,
  input  logic run,
  input  logic int_reset,
  input  logic int_step,
  input  logic strobe,
  input  logic trial2,
  input  logic trial1,
  input  logic trial0,
  output logic cmp
);

  real    window_ns;       // time that int_step has been high since the last reset
  real    step_start_ns;
  real    last_window_ns;
  real    output_ratio;    // output over threshold at the last decision
  int     decisions;
  int     errors;
  logic [2:0] step_code;

  function automatic real level(input logic [2:0] code);
    return MAIN * STEP ** code;
  endfunction

  task automatic error(input string what);
    errors++;
    $display("replica %m: %0s at %0t", what, $time);
  endtask

  initial begin
    window_ns = 0.0;
    last_window_ns = 0.0;
    output_ratio = 0.0;
    decisions = 0;
    errors = 0;
    cmp = 1'bx;
  end

  // Integrator
  always @(posedge int_reset)
    window_ns = 0.0;

  always @(posedge int_step) begin
    if (int_reset !== 1'b0 || run !== 1'b1)
      error("step applied while the integrator is reset or unpowered");
    step_start_ns = $realtime;
    step_code = {trial2, trial1, trial0};
  end

  always @(negedge int_step)
    if (run === 1'b1 && int_reset === 1'b0) begin
      window_ns += $realtime - step_start_ns;
      last_window_ns = window_ns;
    end

  always @(trial2, trial1, trial0)
    if (int_step === 1'b1)
      error("trial code changed during the step");

  always @(posedge int_reset)
    if (int_step === 1'b1)
      error("reset closed during the step");

  // Comparator: the threshold's RC is TARGET times sqrt(STEP) at a window of M periods
  always @(posedge strobe) begin
    if (run !== 1'b1 || int_step !== 1'b0 || int_reset !== 1'b0) begin
      error("strobe outside a held, powered integration");
      cmp <= #(DECIDE_NS) 1'bx;
    end else begin
      output_ratio = (window_ns / (rc_product * level({trial2, trial1, trial0})))
                     / (M * PERIOD_NS / (TARGET * $sqrt(STEP)));
      decisions++;
      cmp <= #(DECIDE_NS) output_ratio > 1.0;
    end
  end

  // The comparator is unpowered while run is low
  always @(negedge run)
    cmp <= 1'bx;

endmodule
