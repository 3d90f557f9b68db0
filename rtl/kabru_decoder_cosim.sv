// vlnggen orders d_cosim pins by port name, so every input is packed into one vector
module kabru_decoder_cosim (
  input  logic [8:0] pins,
  output logic [3:0] code
);

  kabru_decoder decoder (
    .clk  (pins[8]),
    .en   (pins[7]),
    .taps (pins[6:0]),
    .code (code)
  );

endmodule
