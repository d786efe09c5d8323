// Choice of the tracked cluster, its level and the taps, and re-rounding of the taps.
module vibrad_tap_select #(
  parameter int unsigned CodeMin         = 0,
  parameter int unsigned CodeMax         = 63,
  parameter int unsigned HysteresisCodes = 2
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              clear,           // back to the reset choice
  input  logic              choose,          // search from the four clusters
  input  logic              track,           // re-round when the code drifts
  input  logic [3:0][7:0]   clusters,        // settled codes in quarter codes
  input  logic [5:0]        code,
  output logic              done,            // end of a choice
  output logic signed [2:0] tap1,
  output logic signed [2:0] tap2,
  output logic [1:0]        level,
  output logic [1:0]        cluster,
  output logic [5:0]        track_code,
  output logic [5:0]        code_ref
);

  typedef enum logic [1:0] {
    ModeIdle,
    ModeChoose,
    ModeReround
  } mode_e;

  mode_e             mode_q, mode_d;
  logic [1:0]        level_index_q, level_index_d;
  logic [1:0]        cluster_index_q, cluster_index_d;
  logic signed [2:0] t1_q, t1_d, t2_q, t2_d;
  logic [5:0]        code_start_q, code_start_d;
  logic              best_valid_q, best_valid_d;
  logic [19:0]       best_cost_q, best_cost_d;
  logic signed [2:0] best_t1_q, best_t1_d, best_t2_q, best_t2_d;
  logic [1:0]        best_level_q, best_level_d;
  logic [1:0]        best_cluster_q, best_cluster_d;
  logic [5:0]        best_code_q, best_code_d;
  logic signed [2:0] tap1_d, tap2_d;
  logic [1:0]        level_d, cluster_d;
  logic [5:0]        track_code_d, code_ref_d;
  logic              done_d;

  function automatic int magnitude(input int value);
    return (value < 0) ? -value : value;
  endfunction

  // CLUSTER SUMS
  // Clusters come in quarter codes and C = 3 (code + 1), so h1 = 3 s1 / 16 and h2 = 3 s2 / 16
  // in DAC steps.
  int s1, s2;

  always_comb begin
    int a0, a1, a2, a3;
    a0 = int'(clusters[0]);
    a1 = int'(clusters[1]);
    a2 = int'(clusters[2]);
    a3 = int'(clusters[3]);
    s1 = a0 + a1 - a2 - a3;
    s2 = a0 - a1 + a2 - a3;
  end

  // CANDIDATE COST
  // Lengths are counted in 1/32 of a DAC step, so a candidate's LSB is m and its cost is the
  // rounding |h1 - tap1 LSB| + |h2 - tap2 LSB|. A choice puts the cluster on level L, so its
  // LSB is 3 (code + 1) / L DAC steps.
  int          m, candidate_code;
  logic [19:0] cost;
  logic allowed;

  always_comb begin
    int weight;
    unique case (level_index_q)
      2'd1:    weight = 24;
      2'd2:    weight = 12;
      default: weight = 8;
    endcase

    if (mode_q == ModeChoose) begin
      m              = weight * (int'(clusters[cluster_index_q]) + 4);
      candidate_code = ((m + 16) >>> 5) - 1;
    end else begin
      m              = 32 * (int'(code_start_q) + 1);
      candidate_code = int'(code_start_q);
    end

    cost    = 20'(magnitude(6 * s1 - int'(t1_q) * m) + magnitude(6 * s2 - int'(t2_q) * m));
    allowed = (magnitude(int'(t1_q)) + magnitude(int'(t2_q)) <= 3)
           && (candidate_code >= int'(CodeMin)) && (candidate_code <= int'(CodeMax));
  end

  // SEARCH
  // Levels go from 3 down to 1, clusters from 0 to 3 and taps from -3 up, and a tie keeps
  // the earlier candidate.
  always_comb begin
    logic last_tap, last;

    mode_d          = mode_q;
    level_index_d   = level_index_q;
    cluster_index_d = cluster_index_q;
    t1_d            = t1_q;
    t2_d            = t2_q;
    code_start_d    = code_start_q;
    best_valid_d    = best_valid_q;
    best_cost_d     = best_cost_q;
    best_t1_d       = best_t1_q;
    best_t2_d       = best_t2_q;
    best_level_d    = best_level_q;
    best_cluster_d  = best_cluster_q;
    best_code_d     = best_code_q;
    tap1_d          = tap1;
    tap2_d          = tap2;
    level_d         = level;
    cluster_d       = cluster;
    track_code_d    = track_code;
    code_ref_d      = code_ref;
    done_d          = 1'b0;

    last_tap = (t1_q == 3'sd3) && (t2_q == 3'sd3);
    last     = last_tap && ((mode_q == ModeReround)
                         || (level_index_q == 2'd1 && cluster_index_q == 2'd3));

    if (mode_q != ModeIdle && allowed && (!best_valid_q || cost < best_cost_q)) begin
      best_valid_d   = 1'b1;
      best_cost_d    = cost;
      best_t1_d      = t1_q;
      best_t2_d      = t2_q;
      best_level_d   = level_index_q;
      best_cluster_d = cluster_index_q;
      best_code_d    = 6'(candidate_code);
    end

    unique case (mode_q)
      ModeIdle: begin
        if (track && magnitude(int'(code) - int'(code_ref)) > int'(HysteresisCodes)) begin
          mode_d       = ModeReround;
          code_start_d = code;
        end
      end
      ModeChoose, ModeReround: begin
        t2_d = t2_q + 3'sd1;
        if (t2_q == 3'sd3) begin
          t2_d = -3'sd3;
          t1_d = t1_q + 3'sd1;
        end
        if (last_tap) begin
          t1_d = -3'sd3;
          if (cluster_index_q == 2'd3) level_index_d = level_index_q - 2'd1;
          cluster_index_d = cluster_index_q + 2'd1;
        end
        if (last) begin
          mode_d = ModeIdle;
          tap1_d = best_t1_d;
          tap2_d = best_t2_d;
          if (mode_q == ModeChoose) begin
            level_d      = best_level_d;
            cluster_d    = best_cluster_d;
            track_code_d = best_code_d;
            code_ref_d   = best_code_d;
            done_d       = 1'b1;
          end else begin
            code_ref_d = code_start_q;
          end
        end
      end
      default: mode_d = ModeIdle;
    endcase

    if (clear) begin
      mode_d     = ModeIdle;
      tap1_d     = '0;
      tap2_d     = '0;
      level_d    = 2'd3;
      cluster_d  = '0;
      code_ref_d = '0;
    end

    // a new choice restarts the search from its first candidate
    if (choose) mode_d = ModeChoose;
    if (choose || mode_d != mode_q) begin
      level_index_d   = 2'd3;
      cluster_index_d = 2'd0;
      t1_d            = -3'sd3;
      t2_d            = -3'sd3;
      best_valid_d    = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode_q          <= ModeIdle;
      level_index_q   <= 2'd3;
      cluster_index_q <= 2'd0;
      t1_q            <= -3'sd3;
      t2_q            <= -3'sd3;
      code_start_q    <= '0;
      best_valid_q    <= 1'b0;
      best_cost_q     <= '0;
      best_t1_q       <= '0;
      best_t2_q       <= '0;
      best_level_q    <= 2'd3;
      best_cluster_q  <= '0;
      best_code_q     <= '0;
      tap1            <= '0;
      tap2            <= '0;
      level           <= 2'd3;
      cluster         <= '0;
      track_code      <= '0;
      code_ref        <= '0;
      done            <= 1'b0;
    end else begin
      mode_q          <= mode_d;
      level_index_q   <= level_index_d;
      cluster_index_q <= cluster_index_d;
      t1_q            <= t1_d;
      t2_q            <= t2_d;
      code_start_q    <= code_start_d;
      best_valid_q    <= best_valid_d;
      best_cost_q     <= best_cost_d;
      best_t1_q       <= best_t1_d;
      best_t2_q       <= best_t2_d;
      best_level_q    <= best_level_d;
      best_cluster_q  <= best_cluster_d;
      best_code_q     <= best_code_d;
      tap1            <= tap1_d;
      tap2            <= tap2_d;
      level           <= level_d;
      cluster         <= cluster_d;
      track_code      <= track_code_d;
      code_ref        <= code_ref_d;
      done            <= done_d;
    end
  end

endmodule
