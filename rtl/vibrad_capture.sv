// Capture flop and 1:4 demultiplexer of one sub-ADC.
module vibrad_capture (
  input  logic            clk,      // cap[k]
  input  logic            rst_n,
  input  logic [6:0]      adc,
  output logic [3:0][6:0] samples   // oldest in [0]
);

  // samples[3] is the capture flop
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) samples <= '0;
    else        samples <= {adc, samples[3:1]};
  end

endmodule
