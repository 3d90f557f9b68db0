`timescale 1ns / 1ps

module kabru_decoder_tb;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic [6:0] taps = 7'b0101010;
  logic [3:0] code;

  kabru_decoder dut (.clk, .en, .taps, .code);

  always #10 clk = ~clk;

  // rows are applied at the falling edge, and code is read 1 ns later (asynchronous
  // clear) and again 1 ns after the rising edge
  initial begin
    string stimulus_path;
    string result_path;
    int stimulus;
    int result;
    int en_value;
    int taps_value;
    logic [3:0] before_edge;

    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "no +stimulus");
    if (!$value$plusargs("result=%s", result_path)) $fatal(1, "no +result");
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0) $fatal(1, "cannot open %s", stimulus_path);
    result = $fopen(result_path, "w");
    if (result == 0) $fatal(1, "cannot open %s", result_path);

    while ($fscanf(stimulus, "%d %h\n", en_value, taps_value) == 2) begin
      @(negedge clk);
      en = en_value[0];
      taps = taps_value[6:0];
      #1 before_edge = code;
      @(posedge clk);
      #1 $fdisplay(result, "%0d %0d", before_edge, code);
    end

    $fclose(result);
    $finish;
  end

endmodule
