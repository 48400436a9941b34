// Control of the RC tuning loop. A rising edge on tune (after a two-stage synchroniser) powers
// the replica, waits for it to start, and then runs a 3-bit successive approximation MSB first:
// each trial resets the replica integrator, applies the step for exactly M periods and strobes
// the comparator, and the bit is kept while the comparator reports the output above threshold.
// The result goes to the code register and sets the valid flag, and the code outputs follow
// the loop only while auto and valid are both high, else the trim pins, through a plain mux.
module rosbiq_tune_ctrl #(
  parameter int WAIT  = 64,
  parameter int RESET = 8,
  parameter int M     = 64
) (
  input  logic clk,
  input  logic rst_n,
  input  logic tune,
  input  logic auto,
  input  logic cmp,
  input  logic trim2,
  input  logic trim1,
  input  logic trim0,
  output logic run,
  output logic int_reset,
  output logic int_step,
  output logic strobe,
  output logic trial2,
  output logic trial1,
  output logic trial0,
  output logic done,
  output logic code2,
  output logic code1,
  output logic code0
);

  localparam int COUNT_BITS = $clog2(WAIT > M ? (WAIT > RESET ? WAIT : RESET) : (M > RESET ? M : RESET));

  typedef enum logic [2:0] {IDLE, POWERUP, CLEAR, HOLD, STEP, SETTLE, DECIDE} phase_t;

  phase_t                phase, phase_next;
  logic [COUNT_BITS-1:0] count, count_next;
  logic [1:0]            bit_index, bit_index_next;
  logic [2:0]            trial, trial_next;
  logic [2:0]            result, result_next;
  logic                  valid, valid_next;

  // Reset synchroniser
  // rst_n clears every register at once, and its release reaches them from
  // here on a clock edge, so the release can't violate recovery or removal.
  logic reset_meta, reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end

  // Start synchroniser and edge detector
  // All three stages reset high, so a tune pin that is already high when
  // rst_n is released does not count as an edge.
  logic tune_meta, tune_sync, tune_last, start;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      tune_meta <= 1'b1;
      tune_sync <= 1'b1;
      tune_last <= 1'b1;
    end else begin
      tune_meta <= tune;
      tune_sync <= tune_meta;
      tune_last <= tune_sync;
    end

  assign start = tune_sync && !tune_last;

  // Sequence
  always_comb begin
    phase_next     = phase;
    count_next     = count;
    bit_index_next = bit_index;
    trial_next     = trial;
    result_next    = result;
    valid_next     = valid;

    case (phase)
      IDLE:
        if (start) begin
          phase_next     = POWERUP;
          count_next     = COUNT_BITS'(WAIT - 1);
          bit_index_next = 2'd2;
          trial_next     = 3'b100;
        end

      POWERUP:
        if (count != 0)
          count_next = count - 1'b1;
        else begin
          phase_next = CLEAR;
          count_next = COUNT_BITS'(RESET - 1);
        end

      CLEAR:
        if (count != 0)
          count_next = count - 1'b1;
        else
          phase_next = HOLD;

      HOLD: begin
        phase_next = STEP;
        count_next = COUNT_BITS'(M - 1);
      end

      STEP:
        if (count != 0)
          count_next = count - 1'b1;
        else
          phase_next = SETTLE;

      SETTLE:
        phase_next = DECIDE;

      // strobe is high through DECIDE, and cmp is read at the edge that ends it
      DECIDE: begin
        if (!cmp)
          trial_next[bit_index] = 1'b0;
        if (bit_index == 0) begin
          phase_next  = IDLE;
          result_next = trial_next;
          valid_next  = 1'b1;
        end else begin
          phase_next                = CLEAR;
          count_next                = COUNT_BITS'(RESET - 1);
          bit_index_next            = bit_index - 1'b1;
          trial_next[bit_index - 1] = 1'b1;
        end
      end

      default:
        phase_next = IDLE;
    endcase
  end

  // Code in use
  // A plain mux, so that the trim pins reach the sections with the clock stopped and
  // during reset. auto and the trim pins are static settings, and valid and result
  // change together at done, so the code changes once at the end of a run.
  assign {code2, code1, code0} = auto && valid ? result : {trim2, trim1, trim0};

  // State and registered outputs
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase     <= IDLE;
      count     <= '0;
      bit_index <= 2'd2;
      trial     <= 3'b000;
      result    <= 3'b100;
      valid     <= 1'b0;

      run       <= 1'b0;
      int_reset <= 1'b1;
      int_step  <= 1'b0;
      strobe    <= 1'b0;
      {trial2, trial1, trial0} <= 3'b000;
      done      <= 1'b0;
    end else begin
      phase     <= phase_next;
      count     <= count_next;
      bit_index <= bit_index_next;
      trial     <= trial_next;
      result    <= result_next;
      valid     <= valid_next;

      run       <= phase_next != IDLE;
      int_reset <= phase_next == IDLE || phase_next == POWERUP || phase_next == CLEAR;
      int_step  <= phase_next == STEP;
      strobe    <= phase_next == DECIDE;
      {trial2, trial1, trial0} <= phase_next == IDLE ? 3'b000 : trial_next;
      done      <= valid_next && phase_next == IDLE;
    end

endmodule
