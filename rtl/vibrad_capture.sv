// Capture flop and 1:4 demultiplexer of one sub-ADC.
module vibrad_capture (
  input  logic            clk,      // cap[k]
  input  logic            rst_n,
  input  logic [6:0]      adc,
  output logic [6:0][3:0] samples   // [j][i] threshold j of sample i, oldest in i = 0
);

  // one shift register a threshold, whose bit 3 is the capture flop
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) samples <= '0;
    else        samples <= {adc[6], samples[6][3:1], adc[5], samples[5][3:1],
                            adc[4], samples[4][3:1], adc[3], samples[3][3:1],
                            adc[2], samples[2][3:1], adc[1], samples[1][3:1],
                            adc[0], samples[0][3:1]};
  end

endmodule
