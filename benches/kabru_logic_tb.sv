`timescale 1ns / 1fs

module kabru_logic_tb;

  localparam real CLOCK_PERIOD = 20.0;
  localparam real PI = 3.14159265358979;
  localparam int  PHASES = 14;
  localparam logic [6:0] ODD_TAPS = 7'b0101010;

  // the first code after enable that holds two real samples
  localparam int FIRST_CODE = 5;

  // code after edge n is the advance from edge n - LATENCY - 1 to edge n - LATENCY
  localparam int LATENCY = 1;
  localparam int LAGS = 5;

  // the activity record runs at mid-scale after the decoder has filled
  localparam real MID_SCALE = 0.8;
  localparam int  WARMUP = 16;

  real        vin = 0.8;
  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic [1:0] trim;
  logic [6:0] taps;
  logic [3:0] code;
  real        supply_current;

  kabru_model ring (.vin, .en, .trim, .taps, .supply_current);
  kabru_decoder decoder (.clk, .en, .taps, .code);

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  function automatic bit valid(logic [6:0] state);
    logic [6:0] full = '1;
    for (int phase = 0; phase < PHASES; phase++)
      if ((state ^ ODD_TAPS) == ((phase <= 7) ? full >> (7 - phase) : full << (phase - 7))) return 1'b1;
    return 1'b0;
  endfunction

  // the model's phase at the last sampling edges, and the edges near each
  longint truth[LAGS + 1];
  int     doubt[LAGS + 1];
  int     since_enable = 0;
  int     checked = 0;
  int     failures = 0;
  int     mid_edge = 0;
  int     bubbles = 0;
  int     highest = 0;
  int     misses[LAGS];

  always @(posedge clk) begin
    for (int back = LAGS; back > 0; back--) begin
      truth[back] = truth[back - 1];
      doubt[back] = doubt[back - 1];
    end
    truth[0] = ring.edges_before($realtime);
    doubt[0] = ring.edges_near($realtime);
    if (doubt[0] > 0) mid_edge++;
    if (!valid(taps)) bubbles++;
    since_enable = en ? since_enable + 1 : 0;
  end

  always @(negedge en) since_enable = 0;

  // advance of the model from edge n - lag - 1 to edge n - lag, read after edge n
  function automatic int advance(int lag);
    return int'((truth[lag] - truth[lag + 1]) % PHASES);
  endfunction

  function automatic bit agrees(logic [3:0] shown, int lag);
    int error = (int'(shown) - advance(lag) + PHASES + PHASES / 2) % PHASES - PHASES / 2;
    return !$isunknown(shown) && error <= doubt[lag] + doubt[lag + 1] && -error <= doubt[lag] + doubt[lag + 1];
  endfunction

  always @(negedge clk) begin
    if (!en || since_enable < FIRST_CODE) begin
      if (code !== 4'd0) begin
        failures++;
        if (failures <= 10) $display("failure at %0t: code %0d before the decoder holds two samples", $realtime, code);
      end
    end else begin
      if (!agrees(code, LATENCY)) begin
        failures++;
        if (failures <= 10)
          $display("failure at %0t: code %0d, model advance %0d, edges near %0d", $realtime, code, advance(LATENCY),
                   doubt[LATENCY] + doubt[LATENCY + 1]);
      end
      checked++;
      if (advance(LATENCY) > highest) highest = advance(LATENCY);
      for (int lag = 0; lag < LAGS; lag++) if (!agrees(code, lag)) misses[lag]++;
    end
  end

  // The latency is the lag whose advances the codes follow with the fewest misses.
  // A lag tied with another is no measurement, so the run stops.
  task automatic report_latency();
    int best = 0;
    int runner_up = -1;
    for (int lag = 1; lag < LAGS; lag++) if (misses[lag] < misses[best]) best = lag;
    for (int lag = 0; lag < LAGS; lag++)
      if (lag != best && (runner_up < 0 || misses[lag] < misses[runner_up])) runner_up = lag;
    for (int lag = 0; lag < LAGS; lag++) $display("misses at lag %0d: %0d", lag, misses[lag]);
    if (misses[runner_up] == misses[best]) $fatal(1, "lags %0d and %0d fit the codes equally", best, runner_up);
    $display("latency_clocks = %0d", best);
    $display("next_lag_misses = %0d", misses[runner_up]);
  endtask

  // a slow triangle over the whole input range, a fast sine, and one restart;
  // or, with +vcd, a record of the decoder's nets at mid-scale
  initial begin
    int trim_code;
    int clocks;
    string vcd_path;
    if (!$value$plusargs("trim=%d", trim_code)) $fatal(1, "no +trim");
    if (!$value$plusargs("clocks=%d", clocks)) $fatal(1, "no +clocks");
    trim = 2'(trim_code);
    for (int lag = 0; lag < LAGS; lag++) misses[lag] = 0;

    if ($value$plusargs("vcd=%s", vcd_path)) begin
      vin = MID_SCALE;
      #(5 * CLOCK_PERIOD + 7.3) en = 1'b1;
      repeat (WARMUP) @(posedge clk);
      $dumpfile(vcd_path);
      $dumpvars(2, decoder);
      repeat (clocks) @(posedge clk);
      $display("recorded_clocks = %0d", clocks);
    end else begin
      #(5 * CLOCK_PERIOD + 7.3) en = 1'b1;
      for (int clock = 0; clock < clocks; clock++) begin
        @(posedge clk);
        if (clock < clocks / 2)
          vin = (clock < clocks / 4) ? 0.6 + 1.6 * clock / clocks : 1.4 - 1.6 * clock / clocks;
        else
          vin = 0.8 + 0.2 * $sin(2.0 * PI * clock / 40.0);
        if (clock == 3 * clocks / 4) #3.1 en = 1'b0;
        if (clock == 3 * clocks / 4 + 8) #13.7 en = 1'b1;
      end
    end

    $display("checked_codes = %0d", checked);
    $display("failures = %0d", failures);
    $display("mid_edge_clocks = %0d", mid_edge);
    $display("bubble_states = %0d", bubbles);
    $display("highest_advance = %0d", highest);
    // a steady input gives too few distinct advances to tell the lags apart
    if (vcd_path == "") report_latency();
    $finish;
  end

endmodule
