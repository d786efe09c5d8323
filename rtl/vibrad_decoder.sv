// Bubble correction of a word's sixteen thermometer codes.
module vibrad_decoder (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [15:0][6:0] raw,
  output logic [15:0][6:0] therm
);

  logic [15:0][6:0] therm_d;

  // THREE-INPUT MAJORITY
  // The code is padded with a set bit below threshold 0 and a clear bit above threshold 6,
  // so the end comparators are corrected like the others.
  always_comb begin
    logic [8:0] padded;
    logic [6:0] corrected;
    for (int n = 0; n < 16; n++) begin
      padded = {1'b0, raw[n], 1'b1};
      for (int j = 0; j < 7; j++) begin
        corrected[j] = (padded[j] & padded[j+1]) | (padded[j+1] & padded[j+2])
                     | (padded[j] & padded[j+2]);
      end
      therm_d[n] = corrected;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) therm <= '0;
    else        therm <= therm_d;
  end

endmodule
