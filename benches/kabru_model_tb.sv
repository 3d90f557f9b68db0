`timescale 1ns / 1fs

module kabru_model_tb;

  localparam real CLOCK_PERIOD = 20.0;
  localparam real PI = 3.14159265358979;
  localparam int  WARMUP = 64;

  // between updates a full-scale sine moves by 0.63 mV at most
  localparam real INPUT_STEP = 5.0;

  real        vin;
  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic [1:0] trim;
  logic [6:0] taps;
  logic [3:0] code;
  real        supply_current;

  kabru_model ring (.vin, .en, .trim, .taps, .supply_current);
  kabru_decoder decoder (.clk, .en, .taps, .code);

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  real     offset;
  real     amplitude = 0.0;
  int      cycles = 0;
  int      clocks;
  int      trim_code;
  realtime record_start = 0.0;
  bit      recording = 1'b0;

  // input sine, started at the first recorded clock
  always #(INPUT_STEP) if (recording)
    vin = offset + amplitude * $sin(2.0 * PI * cycles * ($realtime - record_start) / (clocks * CLOCK_PERIOD));

  initial begin
    string codes_path;
    int codes;
    longint first_crossing;
    real current_sum;
    real duration;

    if (!$value$plusargs("offset=%f", offset)) $fatal(1, "no +offset");
    if (!$value$plusargs("clocks=%d", clocks)) $fatal(1, "no +clocks");
    if (!$value$plusargs("trim=%d", trim_code)) $fatal(1, "no +trim");
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "no +codes");
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("cycles=%d", cycles));
    codes = $fopen(codes_path, "w");
    if (codes == 0) $fatal(1, "cannot open %s", codes_path);

    vin = offset;
    current_sum = 0.0;
    trim = 2'(trim_code);

    // enable between clock edges, then let the decoder fill
    #(5 * CLOCK_PERIOD + 7.3) en = 1'b1;
    repeat (WARMUP) @(posedge clk);

    recording = 1'b1;
    record_start = $realtime;
    first_crossing = ring.crossings;
    repeat (clocks) begin
      @(negedge clk);
      $fdisplay(codes, "%0d", code);
      current_sum += supply_current;
    end
    $fclose(codes);

    duration = clocks * CLOCK_PERIOD * 1.0e-9;
    $display("model_frequency_hz = %.6e", (ring.crossings - first_crossing) / (14.0 * duration));
    $display("model_current_ua = %.4f", 1.0e6 * current_sum / clocks);
    $finish;
  end

endmodule
