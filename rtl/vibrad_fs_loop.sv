// Data-filtered sign-sign LMS loop that sets the ladder's FS code.
module vibrad_fs_loop #(
  parameter int unsigned CodeMin           = 0,
  parameter int unsigned CodeMax           = 63,
  parameter int unsigned ResetCode         = 31,
  parameter int unsigned IntegratorLimit   = 64,
  parameter int unsigned LadderSettleWords = 8,
  parameter int unsigned SettleReversals   = 4,
  parameter int unsigned AverageWordsLog2  = 8
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             run,
  input  logic             restart,
  input  logic             load,
  input  logic [5:0]       load_code,
  input  logic [1:0]       cluster,
  input  logic [1:0]       level,          // 1 to 3 LSB
  input  logic [15:0]      decisions,
  input  logic [1:0]       previous,       // {d[-1], d[-2]}
  input  logic [6:0][15:0] therm,         // [j][n] threshold j of symbol n
  output logic [5:0]       code,
  output logic             at_limit,
  output logic             settled,
  output logic             average_valid,
  output logic [7:0]       average         // quarter codes
);

  localparam int IntegratorBits = $clog2(IntegratorLimit + 16) + 2;
  localparam int WaitBits       = $clog2(LadderSettleWords + 2);   // at least one bit
  localparam int ReversalBits   = $clog2(SettleReversals + 2);
  localparam int SumBits        = AverageWordsLog2 + 6;

  localparam logic signed [IntegratorBits-1:0] Limit = IntegratorBits'(IntegratorLimit);
  localparam logic [5:0]                       Lowest  = 6'(CodeMin);
  localparam logic [5:0]                       Highest = 6'(CodeMax);
  localparam logic [WaitBits-1:0]              Wait    = WaitBits'(LadderSettleWords);
  localparam logic [ReversalBits-1:0]          Enough  = ReversalBits'(SettleReversals);
  localparam logic [SumBits-1:0]               Half    = SumBits'(1) << (AverageWordsLog2 - 3);

  logic signed [IntegratorBits-1:0] integral_q, integral_d;
  logic [WaitBits-1:0]              wait_q, wait_d;
  logic [5:0]                       code_q, code_d;
  logic                             rising_q, rising_d;      // direction of the last step
  logic                             stepped_q, stepped_d;    // a step has been taken
  logic [ReversalBits-1:0]          reversals_q, reversals_d;
  logic [SumBits-1:0]               sum_q, sum_d;
  logic [AverageWordsLog2-1:0]      count_q, count_d;
  logic                             average_valid_d;
  logic [7:0]                       average_d;

  // VOTES
  // A symbol votes only when its own decision and the two before it put it in the tracked
  // cluster. It then reads the comparator at the cluster's level on its own side of zero.
  logic [2:0]        upper_index, lower_index;
  logic [17:0]       history;
  logic [15:0]       member, level_bits, up_votes, down_votes;
  logic [4:0]        up_count, down_count;
  logic signed [5:0] net;

  assign upper_index = 3'd3 + {1'b0, level};
  assign lower_index = 3'd3 - {1'b0, level};
  assign history     = {decisions, previous};

  assign member     = ~(history[17:2] ^ history[16:1] ^ {16{cluster[1]}})
                    & ~(history[17:2] ^ history[15:0] ^ {16{cluster[0]}});
  assign level_bits = (decisions & therm[upper_index]) | (~decisions & therm[lower_index]);
  assign up_votes   = member & ~(level_bits ^ decisions);
  assign down_votes = member & (level_bits ^ decisions);

  vibrad_popcount u_up_count (
    .bits  (up_votes),
    .count (up_count)
  );

  vibrad_popcount u_down_count (
    .bits  (down_votes),
    .count (down_count)
  );

  assign net = $signed({1'b0, up_count}) - $signed({1'b0, down_count});

  // INTEGRATOR AND CODE STEP
  always_comb begin
    logic signed [IntegratorBits-1:0] total;
    logic                             up, down;

    integral_d      = integral_q;
    wait_d          = wait_q;
    code_d          = code_q;
    rising_d        = rising_q;
    stepped_d       = stepped_q;
    reversals_d     = reversals_q;
    sum_d           = sum_q;
    count_d         = count_q;
    average_valid_d = average_valid;
    average_d       = average;

    total = integral_q + IntegratorBits'(net);
    up    = total >= Limit;
    down  = total <= -Limit;

    if (restart) begin
      integral_d      = '0;
      wait_d          = Wait;
      stepped_d       = 1'b0;
      reversals_d     = '0;
      sum_d           = '0;
      count_d         = '0;
      average_valid_d = 1'b0;
    end else if (run) begin
      if (wait_q != '0) begin
        wait_d = wait_q - 1'b1;
      end else if (up || down) begin
        integral_d = '0;
        if ((up && code_q != Highest) || (down && code_q != Lowest)) begin
          code_d    = up ? code_q + 6'd1 : code_q - 6'd1;
          wait_d    = Wait;
          rising_d  = up;
          stepped_d = 1'b1;
          if (stepped_q && rising_q != up && reversals_q != Enough) begin
            reversals_d = reversals_q + 1'b1;
          end
        end
      end else begin
        integral_d = total;
      end

      // average of the settled code
      if (settled && !average_valid) begin
        sum_d   = sum_q + SumBits'(code_q);
        count_d = count_q + 1'b1;
        if (count_q == '1) begin
          average_valid_d = 1'b1;
          average_d       = 8'((sum_d + Half) >> (AverageWordsLog2 - 2));
        end
      end
    end

    if (load) code_d = load_code;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integral_q    <= '0;
      wait_q        <= '0;
      code_q        <= 6'(ResetCode);
      rising_q      <= 1'b0;
      stepped_q     <= 1'b0;
      reversals_q   <= '0;
      sum_q         <= '0;
      count_q       <= '0;
      average_valid <= 1'b0;
      average       <= '0;
    end else begin
      integral_q    <= integral_d;
      wait_q        <= wait_d;
      code_q        <= code_d;
      rising_q      <= rising_d;
      stepped_q     <= stepped_d;
      reversals_q   <= reversals_d;
      sum_q         <= sum_d;
      count_q       <= count_d;
      average_valid <= average_valid_d;
      average       <= average_d;
    end
  end

  assign code     = code_q;
  assign at_limit = (code_q == Lowest) || (code_q == Highest);
  assign settled  = (reversals_q == Enough);

endmodule
