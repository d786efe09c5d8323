// Bubble correction of a word's sixteen thermometer codes.
module vibrad_decoder (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [6:0][15:0] raw,     // [j][n] threshold j of symbol n
  output logic [6:0][15:0] therm
);

  logic [6:0][15:0] below, above, therm_d;

  // THREE-INPUT MAJORITY
  // Each threshold is voted with its neighbours, and the codes are padded with a set plane
  // below threshold 0 and a clear plane above threshold 6.
  assign below   = {raw[5:0], 16'hFFFF};
  assign above   = {16'h0000, raw[6:1]};
  assign therm_d = (below & raw) | (raw & above) | (below & above);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) therm <= '0;
    else        therm <= therm_d;
  end

endmodule
