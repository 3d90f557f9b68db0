// the decoder with a second sampling rank, whose code follows its samples by two clocks
module kabru_decoder (
  input  logic       clk,
  input  logic       en,
  input  logic [6:0] taps,
  output logic [3:0] code
);

  // odd taps carry y inverted
  localparam logic [6:0] ODD_TAPS = 7'b0101010;

  // valid y: fills from bit 0 for phases 1 to 7, then empties from bit 0
  function automatic logic [6:0] valid_state(input int phase);
    logic [6:0] full = '1;
    return (phase <= 7) ? full >> (7 - phase) : full << (phase - 7);
  endfunction

  function automatic int distance(input logic [6:0] a, input logic [6:0] b);
    logic [6:0] differ = a ^ b;
    int count = 0;
    for (int i = 0; i < 7; i++) count += 32'(differ[i]);
    return count;
  endfunction

  // nearest valid state, strict compare keeps the lower phase on a tie
  function automatic logic [3:0] nearest_phase(input logic [6:0] y);
    int best_distance = 8;
    logic [3:0] best_phase = '0;
    for (int phase = 0; phase < 14; phase++) begin
      if (distance(y, valid_state(phase)) < best_distance) begin
        best_distance = distance(y, valid_state(phase));
        best_phase = 4'(phase);
      end
    end
    return best_phase;
  endfunction

  // The table is built at elaboration because the search written as logic
  // synthesises to about three times as many cells.
  function automatic logic [511:0] phase_table();
    logic [511:0] entries = '0;
    for (int y = 0; y < 128; y++) entries[4*y +: 4] = nearest_phase(7'(y));
    return entries;
  endfunction

  localparam logic [511:0] PHASE_TABLE = phase_table();

  // reset release synchroniser
  logic [1:0] release_sync;
  logic       run;

  always_ff @(posedge clk or negedge en)
    if (!en) release_sync <= '0;
    else     release_sync <= {release_sync[0], 1'b1};

  assign run = release_sync[1];

  // samplers, phase map and difference
  logic [6:0] sampled;
  logic [6:0] resolved;
  logic [6:0] state;
  logic [3:0] phase;
  logic [3:0] previous;
  logic [4:0] step;
  logic [3:0] advance;
  logic [1:0] fill;

  assign state   = resolved ^ ODD_TAPS;
  assign phase   = PHASE_TABLE[4*state +: 4];
  // a borrow adds 14, which is 2 less modulo 16
  assign step    = {1'b0, phase} - {1'b0, previous};
  assign advance = step[4] ? step[3:0] - 4'd2 : step[3:0];

  // fill counts the ranks holding real samples, so code stays 0 until previous is valid
  always_ff @(posedge clk or negedge run)
    if (!run) begin
      sampled  <= '0;
      resolved <= '0;
      previous <= '0;
      code     <= '0;
      fill     <= '0;
    end else begin
      sampled  <= taps;
      resolved <= sampled;
      previous <= phase;
      code     <= (fill == 2'd3) ? advance : '0;
      if (fill != 2'd3) fill <= fill + 2'd1;
    end

endmodule
