// Word clock, cap[0] divided by four from a flop of its own.
module vibrad_word_clock #(
  parameter logic [1:0] ResetCount = 2'd3
) (
  input  logic clk,        // cap[0]
  input  logic rst_n,
  output logic word_clk
);

  logic [1:0] count_q, count_d;
  logic       word_clk_q;

  assign count_d = count_q + 2'd1;

  // word_clk drives the clock tree alone, and rises with the count's step to 2. It stays low
  // in reset, as the count's first step from 3 is to 0.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count_q    <= ResetCount;
      word_clk_q <= 1'b0;
    end else begin
      count_q    <= count_d;
      word_clk_q <= count_d[1];
    end
  end

  // The layout's generated clock sits on this gate. The tree builder fails on a clock generated
  // at a flop's output, and the flow clones a lone inverter there away. The flop is already low
  // in reset, so the gate changes no edge.
  assign word_clk = word_clk_q & rst_n;

endmodule
