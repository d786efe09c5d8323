// Search of cluster, level and taps for the least rounding, from the four cluster levels.
module vibrad_tap_select #(
  parameter int unsigned CodeMin   = 0,
  parameter int unsigned CodeMax   = 63,
  parameter int unsigned GuardLog2 = 2      // a guarded candidate's rounding is at most h0 / 2^GuardLog2
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic [1:0]        mode,
  input  logic [3:0][9:0]   clusters,        // L (quarter code + 4) of each cluster pinned on level L
  input  logic [1:0]        select_cluster,  // plan and guard, or the reference in a choice
  input  logic [1:0]        select_level,
  input  logic signed [2:0] select_tap1,
  input  logic signed [2:0] select_tap2,
  output logic              done,
  output logic              found,
  output logic signed [2:0] best_tap1,
  output logic signed [2:0] best_tap2,
  output logic [1:0]        best_level,
  output logic [1:0]        best_cluster,
  output logic [5:0]        best_code,
  output logic [19:0]       best_cost,
  output logic [19:0]       reference_cost
);

  // SEARCH MODES
  // A plan tries levels 3 down to 1 of select_cluster with the select taps. Plans and
  // guards admit only candidates within the guard and strictly inside the code limits. A
  // re-choice in tracking searches as a choice does, but strictly inside the code limits,
  // because a setting chosen at a limit would be held there by the next drift step.
  localparam logic [1:0] ModeChoose   = 2'd0;   // every level from 3 down, cluster and tap pair
  localparam logic [1:0] ModePlan     = 2'd1;
  localparam logic [1:0] ModeGuard    = 2'd2;   // select_cluster on select_level with the select taps
  localparam logic [1:0] ModeRechoose = 2'd3;   // as a choice, strictly inside the code limits

  logic              busy_q, busy_d;
  logic [1:0]        mode_q, mode_d;
  logic [1:0]        level_q, level_d;
  logic [1:0]        cluster_q, cluster_d;
  logic signed [2:0] t1_q, t1_d, t2_q, t2_d;
  logic              found_d;
  logic signed [2:0] best_tap1_d, best_tap2_d;
  logic [1:0]        best_level_d, best_cluster_d;
  logic [5:0]        best_code_d;
  logic [19:0]       best_cost_d, reference_cost_d;

  function automatic int magnitude(input int value);
    return (value < 0) ? -value : value;
  endfunction

  // CLUSTER SUMS
  // Lengths are counted in 1/96 of a DAC step. A cluster v pinned on level L lies at v / 4
  // steps, so h0, h1 and h2 are 6 times the sums below, and a candidate's LSB is 24 v / L.
  int s0, s1, s2;

  always_comb begin
    int a0, a1, a2, a3;
    a0 = int'(clusters[0]);
    a1 = int'(clusters[1]);
    a2 = int'(clusters[2]);
    a3 = int'(clusters[3]);
    s0 = a0 + a1 + a2 + a3;
    s1 = a0 + a1 - a2 - a3;
    s2 = a0 - a1 + a2 - a3;
  end

  // CANDIDATE COST
  // The rounding is |h1 - tap1 LSB| + |h2 - tap2 LSB|, and the candidate's code puts the
  // cluster on its level.
  int          m, candidate_code;
  logic [19:0] cost;
  logic        allowed;

  always_comb begin
    int weight, cluster_level;
    logic strict, guarded;

    // the candidate's LSB is v / 4L steps, and its code plus one rounds that
    cluster_level = int'(clusters[cluster_q]);
    unique case (level_q)
      2'd1: begin
        weight         = 24;
        candidate_code = ((cluster_level + 2) >>> 2) - 1;
      end
      2'd2: begin
        weight         = 12;
        candidate_code = ((cluster_level + 4) >>> 3) - 1;
      end
      default: begin
        weight         = 8;
        candidate_code = (cluster_level + 6) / 12 - 1;
      end
    endcase
    m    = weight * cluster_level;
    cost = 20'(magnitude(6 * s1 - int'(t1_q) * m) + magnitude(6 * s2 - int'(t2_q) * m));

    // only acquisition may choose a code at a limit, where the sequencer would fail in tracking
    strict  = (mode_q != ModeChoose);
    guarded = (mode_q == ModePlan) || (mode_q == ModeGuard);
    allowed = (magnitude(int'(t1_q)) + magnitude(int'(t2_q)) <= 3)
           && (candidate_code >= int'(CodeMin)) && (candidate_code <= int'(CodeMax))
           && (!strict || ((candidate_code > int'(CodeMin)) && (candidate_code < int'(CodeMax))))
           && (!guarded || (int'(cost) <= ((6 * s0) >>> GuardLog2)));
  end

  // SEARCH
  // Levels go from 3 down to 1, clusters from 0 to 3 and taps from -3 up, and a tie keeps
  // the earlier candidate.
  always_comb begin
    logic every, every_start, last_tap, last_cluster, last_level;

    busy_d           = busy_q;
    mode_d           = mode_q;
    level_d          = level_q;
    cluster_d        = cluster_q;
    t1_d             = t1_q;
    t2_d             = t2_q;
    found_d          = found;
    best_tap1_d      = best_tap1;
    best_tap2_d      = best_tap2;
    best_level_d     = best_level;
    best_cluster_d   = best_cluster;
    best_code_d      = best_code;
    best_cost_d      = best_cost;
    reference_cost_d = reference_cost;

    every        = (mode_q == ModeChoose) || (mode_q == ModeRechoose);
    every_start  = (mode == ModeChoose) || (mode == ModeRechoose);
    last_tap     = !every || ((t1_q == 3'sd3) && (t2_q == 3'sd3));
    last_cluster = !every || (cluster_q == 2'd3);
    last_level   = (mode_q == ModeGuard) || (level_q == 2'd1);

    if (busy_q) begin
      if (allowed && (!found || cost < best_cost)) begin
        found_d        = 1'b1;
        best_cost_d    = cost;
        best_tap1_d    = t1_q;
        best_tap2_d    = t2_q;
        best_level_d   = level_q;
        best_cluster_d = cluster_q;
        best_code_d    = 6'(candidate_code);
      end
      if (level_q == select_level && cluster_q == select_cluster
          && t1_q == select_tap1 && t2_q == select_tap2) begin
        reference_cost_d = cost;
      end

      if (every) begin
        t2_d = t2_q + 3'sd1;
        if (t2_q == 3'sd3) begin
          t2_d = -3'sd3;
          t1_d = t1_q + 3'sd1;
        end
        if (last_tap) begin
          t1_d      = -3'sd3;
          cluster_d = cluster_q + 2'd1;
          if (last_cluster) level_d = level_q - 2'd1;
        end
      end else begin
        level_d = level_q - 2'd1;
      end
      if (last_tap && last_cluster && last_level) busy_d = 1'b0;
    end

    // a new search starts from its first candidate
    if (start) begin
      busy_d           = 1'b1;
      mode_d           = mode;
      found_d          = 1'b0;
      reference_cost_d = '1;
      level_d          = (mode == ModeGuard) ? select_level : 2'd3;
      cluster_d        = every_start ? 2'd0 : select_cluster;
      t1_d             = every_start ? -3'sd3 : select_tap1;
      t2_d             = every_start ? -3'sd3 : select_tap2;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy_q         <= 1'b0;
      mode_q         <= ModeChoose;
      level_q        <= 2'd3;
      cluster_q      <= '0;
      t1_q           <= -3'sd3;
      t2_q           <= -3'sd3;
      done           <= 1'b0;
      found          <= 1'b0;
      best_tap1      <= '0;
      best_tap2      <= '0;
      best_level     <= 2'd3;
      best_cluster   <= '0;
      best_code      <= '0;
      best_cost      <= '0;
      reference_cost <= '0;
    end else begin
      busy_q         <= busy_d;
      mode_q         <= mode_d;
      level_q        <= level_d;
      cluster_q      <= cluster_d;
      t1_q           <= t1_d;
      t2_q           <= t2_d;
      done           <= busy_q && !busy_d;
      found          <= found_d;
      best_tap1      <= best_tap1_d;
      best_tap2      <= best_tap2_d;
      best_level     <= best_level_d;
      best_cluster   <= best_cluster_d;
      best_code      <= best_code_d;
      best_cost      <= best_cost_d;
      reference_cost <= reference_cost_d;
    end
  end

endmodule
