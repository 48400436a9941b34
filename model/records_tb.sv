`timescale 1ns / 1ps

// Record testbench of the ROSBIQ model. It runs COPIES models side by side, each with its own
// RC_SCALE (MODE "step") or its own two-tone amplitude (MODE "tone"), and writes what their
// outputs do to OUT_FILE. In step mode every range and code (or only CODE) gets a step of
// STEP_V, read every DECIMATE model steps for HOLD steps, then a return to zero for as long.
// CODES, one digit a copy, gives each copy its own trim code, and then each range gets one step.
// In tone mode the 1.0 and 1.2 MHz tones settle for SETTLE steps and WINDOW steps are read.
// records/model_record.py measures the file.
module records_tb #(parameter string PARAM_FILE  = "rosbiq_params.txt",
                    parameter string OUT_FILE    = "records_out.txt",
                    parameter string MODE        = "step",
                    parameter int    COPIES      = 1,
                    parameter real   SCALE_FIRST = 1.0,
                    parameter real   SCALE_LAST  = 1.0,
                    parameter real   VPP_FIRST   = 0.1,
                    parameter real   VPP_LAST    = 1.2,
                    parameter int    CODE        = -1,
                    parameter string CODES       = "",
                    parameter int    DECIMATE    = 10,
                    parameter int    HOLD_5M     = 5000,
                    parameter int    HOLD_2M5    = 10000,
                    parameter real   STEP_V      = 0.01,
                    parameter int    SETTLE      = 5000,
                    parameter int    WINDOW      = 5000);

  localparam real VCM   = 0.85;
  localparam real F1_HZ = 1.0e6;
  localparam real F2_HZ = 1.2e6;
  localparam real PI    = 3.14159265358979323846;
  localparam bit  OWN   = CODES != "";

  function automatic real spaced(real first, real last, int index);
    return COPIES > 1 ? first + index*(last - first)/(COPIES - 1) : first;
  endfunction

  logic range_pin, trim2, trim1, trim0;
  real  drive;
  real  response [0:COPIES-1];

  // Copies: each scales the shared drive by its own weight
  genvar copy;
  for (copy = 0; copy < COPIES; copy++) begin : copies
    localparam real SCALE  = MODE == "step" ? spaced(SCALE_FIRST, SCALE_LAST, copy) : SCALE_FIRST;
    localparam real WEIGHT = MODE == "step" ? 1.0 : spaced(VPP_FIRST, VPP_LAST, copy)/4.0;
    real inp = VCM, inn = VCM, outp, outn;
    logic [2:0] own_code, code_pins;

    // Icarus reads a string parameter's characters only through a string variable
    initial begin
      string digits;
      byte digit;
      digits = CODES;
      digit = OWN ? digits[copy] : "4";
      own_code = digit - 8'd48;
    end
    assign code_pins = OWN ? own_code : {trim2, trim1, trim0};

    rosbiq_filter #(.PARAM_FILE(PARAM_FILE), .RC_SCALE(SCALE), .VCM(VCM)) dut (
      .inp(inp), .inn(inn), .range(range_pin),
      .trim2(code_pins[2]), .trim1(code_pins[1]), .trim0(code_pins[0]),
      .outp(outp), .outn(outn));

    always @(drive) begin
      inp = VCM + 0.5*WEIGHT*drive;
      inn = VCM - 0.5*WEIGHT*drive;
    end

    always @(outp, outn)
      response[copy] = outp - outn;
  end

  int    file;
  string digits;

  task automatic write_row(string label);
    $fwrite(file, "%s", label);
    for (int index = 0; index < COPIES; index++)
      $fwrite(file, " %.12e", response[index]);
    $fwrite(file, "\n");
  endtask

  task automatic write_values(string label, real first, real last);
    $fwrite(file, "%s", label);
    for (int index = 0; index < COPIES; index++)
      $fwrite(file, " %.9f", spaced(first, last, index));
    $fwrite(file, "\n");
  endtask

  // One step response of every copy, from half a model step after a model step
  task automatic step_block(int range_bit, int code);
    int hold;
    hold = range_bit ? HOLD_2M5 : HOLD_5M;
    range_pin = range_bit;
    if (code >= 0)
      {trim2, trim1, trim0} = code;
    $fwrite(file, "block %0d %0d %0d\n", range_bit, code, DECIMATE);
    write_row("before");
    drive = STEP_V;
    for (int n = 1; n <= hold; n++) begin
      #1;
      if (n % DECIMATE == 0)
        write_row("sample");
    end
    drive = 0.0;
    #(hold);
  endtask

  initial begin
    if (MODE != "step" && MODE != "tone")
      $fatal(1, "records_tb: MODE must be step or tone, not %s", MODE);
    if (CODE < -1 || CODE > 7 || COPIES < 1 || DECIMATE < 1)
      $fatal(1, "records_tb: CODE %0d, COPIES %0d or DECIMATE %0d out of range", CODE, COPIES, DECIMATE);
    digits = CODES;
    if (OWN && digits.len() != COPIES)
      $fatal(1, "records_tb: CODES has %0d digits for %0d copies", digits.len(), COPIES);
    for (int index = 0; index < digits.len(); index++)
      if (digits[index] < "0" || digits[index] > "7")
        $fatal(1, "records_tb: CODES %s holds a digit outside 0 to 7", CODES);
    file = $fopen(OUT_FILE, "w");
    if (file == 0)
      $fatal(1, "records_tb: cannot write %s", OUT_FILE);
    range_pin = 0;
    {trim2, trim1, trim0} = CODE < 0 ? 4 : CODE;
    drive = 0.0;
    $fwrite(file, "copies %s %0d\n", MODE, COPIES);
    #0.5;

    if (MODE == "step") begin
      write_values("scale", SCALE_FIRST, SCALE_LAST);
      for (int range_bit = 0; range_bit < 2; range_bit++)
        if (OWN)
          step_block(range_bit, -1);
        else
          for (int code = 0; code < 8; code++)
            if (CODE < 0 || code == CODE)
              step_block(range_bit, code);
    end else begin
      write_values("vpp", VPP_FIRST, VPP_LAST);
      $fwrite(file, "block 0 %0d 1\n", CODE < 0 ? 4 : CODE);
      for (int n = 0; n < SETTLE + WINDOW; n++) begin
        drive = $sin(2.0*PI*F1_HZ*$realtime*1.0e-9) + $sin(2.0*PI*F2_HZ*$realtime*1.0e-9);
        #1;
        if (n >= SETTLE)
          write_row("sample");
      end
    end

    $fwrite(file, "end\n");
    $fclose(file);
    $finish;
  end

endmodule
