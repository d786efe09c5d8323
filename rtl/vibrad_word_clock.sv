// Word clock, cap[0] divided by four.
module vibrad_word_clock (
  input  logic       clk,        // cap[0]
  input  logic       rst_n,
  output logic [1:0] phase,
  output logic       word_clk
);

  logic [1:0] count_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) count_q <= 2'd0;
    else        count_q <= count_q + 2'd1;
  end

  assign phase    = count_q;
  assign word_clk = count_q[1];

endmodule
