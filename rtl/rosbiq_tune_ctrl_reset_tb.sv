`timescale 1ns / 1ps

// Reset test of the tuning loop's logic: no output may be unknown one period after reset
module rosbiq_tune_ctrl_reset_tb;

  localparam real PERIOD_NS = 31.25;

  logic clk = 1'b0;
  logic rst_n, tune, auto, trim2, trim1, trim0;
  // The comparator is unpowered outside a run, so its output stays unknown here
  logic cmp = 1'bx;
  logic run, int_reset, int_step, strobe, trial2, trial1, trial0, done, code2, code1, code0;
  int   unknown = 0, checks = 0;

  always #(PERIOD_NS / 2) clk = ~clk;

  rosbiq_tune_ctrl dut (
    .clk(clk), .rst_n(rst_n), .tune(tune), .auto(auto), .cmp(cmp),
    .trim2(trim2), .trim1(trim1), .trim0(trim0),
    .run(run), .int_reset(int_reset), .int_step(int_step), .strobe(strobe),
    .trial2(trial2), .trial1(trial1), .trial0(trial0), .done(done),
    .code2(code2), .code1(code1), .code0(code0));

  task automatic check_known(input string moment);
    logic [10:0] outputs;
    outputs = {run, int_reset, int_step, strobe, trial2, trial1, trial0, done, code2, code1, code0};
    checks++;
    for (int index = 0; index < 11; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        unknown++;
        $display("unknown output %0d (%b) %0s", 10 - index, outputs, moment);
      end
  endtask

  initial begin
    // Power-up: every register starts unknown, and reset falls with the first edge
    rst_n = 1'b0;
    {tune, auto, trim2, trim1, trim0} = 5'b01101;
    #(PERIOD_NS);
    check_known("one period into the power-up reset");

    // Release, and one period later
    @(negedge clk) rst_n = 1'b1;
    #(PERIOD_NS);
    check_known("one period after the release");

    // Reset in the middle of a run, between two edges
    @(negedge clk) tune = 1'b1;
    repeat (100) @(negedge clk);
    #(PERIOD_NS / 3) rst_n = 1'b0;
    #(PERIOD_NS);
    check_known("one period into a reset during a run");
    @(negedge clk) rst_n = 1'b1;
    #(PERIOD_NS);
    check_known("one period after its release");

    // Reset with the clock stopped
    @(negedge clk);
    force clk = 1'b0;
    rst_n = 1'b0;
    #(PERIOD_NS);
    check_known("one period into a reset with the clock stopped");
    release clk;

    $display("checks = %0d", checks);
    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule
