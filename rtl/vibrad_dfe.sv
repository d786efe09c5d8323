// Two-tap loop-unrolled DFE with whole-LSB taps.
module vibrad_dfe (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic signed [2:0] tap1,
  input  logic signed [2:0] tap2,
  input  logic [6:0][15:0]  therm,         // [j][n] threshold j of symbol n
  output logic [15:0]       decisions,     // oldest in bit 0, 1 for +1
  output logic [6:0][15:0]  therm_out,     // aligned with decisions
  output logic [1:0]        previous       // {d[-1], d[-2]} ahead of decisions[0]
);

  logic [3:0][2:0]  index;                 // threshold per history {d[n-1], d[n-2]}
  logic [3:0][15:0] candidate;             // every symbol's decision per history
  logic [15:0]      decisions_d;

  // THRESHOLD PER HISTORY
  always_comb begin
    logic signed [3:0] offset;
    for (int h = 0; h < 4; h++) begin
      offset   = (h[1] ? 4'(tap1) : -4'(tap1)) + (h[0] ? 4'(tap2) : -4'(tap2));
      index[h] = enable ? 3'(4'sd3 + offset) : 3'd3;
    end
  end

  // UNROLLED CANDIDATES
  for (genvar h = 0; h < 4; h++) begin : g_history
    assign candidate[h] = therm[index[h]];
  end

  // DECISION CHAIN
  // Each stage is its own net so that the chain is not one vector that feeds itself.
  for (genvar n = 0; n < 16; n++) begin : g_chain
    logic [3:0] options;
    logic [1:0] history;
    logic       decision;

    if (n == 0) begin : g_first
      assign history = decisions[15:14];
    end else if (n == 1) begin : g_second
      assign history = {g_chain[0].decision, decisions[15]};
    end else begin : g_later
      assign history = {g_chain[n-1].decision, g_chain[n-2].decision};
    end

    assign options        = {candidate[3][n], candidate[2][n], candidate[1][n], candidate[0][n]};
    assign decision       = options[history];
    assign decisions_d[n] = decision;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      decisions <= '0;
      therm_out <= '0;
      previous  <= '0;
    end else begin
      decisions <= decisions_d;
      therm_out <= therm;
      previous  <= decisions[15:14];
    end
  end

endmodule
