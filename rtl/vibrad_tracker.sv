// Choice of the tracked cluster, level and taps, and their re-choice from clusters measured in tracking.
module vibrad_tracker #(
  parameter int unsigned CodeMin             = 0,
  parameter int unsigned CodeMax             = 63,
  parameter int unsigned GuardLog2           = 2,
  parameter int unsigned RechooseMarginSteps = 1
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              clear,           // back to the reset choice
  input  logic              choose,          // choose from the acquired clusters
  input  logic              measure,         // rounds of cluster measurement, in LOCKED
  input  logic [3:0][7:0]   acquired,        // quarter codes on level 3
  input  logic [31:0]       timeout,         // words for one cluster to settle and average
  input  logic [31:0]       round_spacing,   // words at home between two rounds
  input  logic [5:0]        code,
  input  logic              loop_settled,
  input  logic              loop_average_valid,
  input  logic [7:0]        loop_average,
  output logic              done,            // end of the choice after acquisition
  output logic signed [2:0] tap1,
  output logic signed [2:0] tap2,
  output logic [1:0]        level,
  output logic [1:0]        cluster,
  output logic [5:0]        track_code,
  output logic [5:0]        code_ref,
  output logic [1:0]        loop_cluster,
  output logic [1:0]        loop_level,
  output logic              loop_restart,
  output logic              measuring,       // the loop is away from the tracked cluster or not settled on it
  output logic [15:0]       rounds,
  output logic [15:0]       rechoices,
  output logic signed [13:0] h1,             // 1/16 DAC step
  output logic signed [13:0] h2
);

  localparam logic [1:0]  ModeChoose   = 2'd0;
  localparam logic [1:0]  ModePlan     = 2'd1;
  localparam logic [1:0]  ModeGuard    = 2'd2;
  localparam logic [1:0]  ModeRechoose = 2'd3;
  localparam logic [19:0] Margin     = 20'(96 * RechooseMarginSteps);

  typedef enum logic [3:0] {
    StateIdle,
    StateChoose,
    StateSpace,
    StateHome,
    StatePlan,
    StateMeasure,
    StateDerive,
    StateSearch,
    StateGuardMove,
    StateGuardTaps,
    StateMove
  } state_e;

  state_e            state_q, state_d;
  logic [3:0][9:0]   clusters_q, clusters_d;     // L (quarter code + 4)
  logic [3:0]        fresh_q, fresh_d;           // measured in this round
  logic [1:0]        visit_q, visit_d;
  logic [1:0]        visit_level_q, visit_level_d;
  logic [31:0]       timer_q;
  logic              first_word_q;               // the state was entered on the last edge
  logic              timed_out_q;
  logic              spaced_q;
  logic              start_q, start_d;
  logic              restart_q;
  logic signed [2:0] next_tap1_q, next_tap1_d, next_tap2_q, next_tap2_d;
  logic [1:0]        next_level_q, next_level_d, next_cluster_q, next_cluster_d;
  logic signed [2:0] tap1_d, tap2_d;
  logic [1:0]        level_d, cluster_d, loop_cluster_d, loop_level_d;
  logic [5:0]        track_code_d, code_ref_d;
  logic [15:0]       rounds_d, rechoices_d;
  logic              done_d;

  logic [1:0]        mode;
  logic [1:0]        select_cluster, select_level;
  logic signed [2:0] select_tap1, select_tap2;
  logic              search_done, found;
  logic signed [2:0] best_tap1, best_tap2;
  logic [1:0]        best_level, best_cluster;
  logic [5:0]        best_code;
  logic [19:0]       best_cost, reference_cost;

  // SEARCH
  always_comb begin
    mode           = ModeChoose;
    select_cluster = cluster;
    select_level   = level;
    select_tap1    = tap1;
    select_tap2    = tap2;
    unique case (state_q)
      StatePlan: begin
        mode           = ModePlan;
        select_cluster = visit_q;
      end
      StateSearch: mode = ModeRechoose;
      StateGuardMove: begin
        mode           = ModeGuard;
        select_cluster = next_cluster_q;
        select_level   = next_level_q;
      end
      StateGuardTaps: begin
        mode        = ModeGuard;
        select_tap1 = next_tap1_q;
        select_tap2 = next_tap2_q;
      end
      default: ;
    endcase
  end

  vibrad_tap_select #(
    .CodeMin   (CodeMin),
    .CodeMax   (CodeMax),
    .GuardLog2 (GuardLog2)
  ) u_tap_select (
    .clk            (clk),
    .rst_n          (rst_n),
    .start          (start_q),
    .mode           (mode),
    .clusters       (clusters_q),
    .select_cluster (select_cluster),
    .select_level   (select_level),
    .select_tap1    (select_tap1),
    .select_tap2    (select_tap2),
    .done           (search_done),
    .found          (found),
    .best_tap1      (best_tap1),
    .best_tap2      (best_tap2),
    .best_level     (best_level),
    .best_cluster   (best_cluster),
    .best_code      (best_code),
    .best_cost      (best_cost),
    .reference_cost (reference_cost)
  );

  // MEASURED LEVEL
  // A cluster pinned on level L at quarter code a lies at 3 (a + 4) / 4 DAC steps on level 3.
  function automatic logic [9:0] weighted(input logic [1:0] on_level, input logic [7:0] average);
    return 10'(int'(on_level) * (int'(average) + 4));
  endfunction

  // the four clusters satisfy C0 + C3 = C1 + C2, so one that was not measured follows
  function automatic logic [9:0] derived(input int plus_a, input int plus_b, input int minus);
    int value;
    value = plus_a + plus_b - minus;
    if (value < 0)    value = 0;
    if (value > 1023) value = 1023;
    return 10'(value);
  endfunction

  // ROUNDS
  // In LOCKED the loop keeps the tracked cluster on its level, then pins each other cluster
  // on the level that leaves the current taps the least rounding, as long as that rounding
  // stays within h0 / 2^GuardLog2, because the slice carries data there with the taps held in
  // LSB. The taps, cluster and level are chosen afresh from the new clusters, and taken when they
  // bring a rounding at least RechooseMarginSteps lower. The loop then stays home for
  // round_spacing words.
  always_comb begin
    logic [1:0] following;
    logic       no_more;

    state_d        = state_q;
    clusters_d     = clusters_q;
    fresh_d        = fresh_q;
    visit_d        = visit_q;
    visit_level_d  = visit_level_q;
    start_d        = 1'b0;
    next_tap1_d    = next_tap1_q;
    next_tap2_d    = next_tap2_q;
    next_level_d   = next_level_q;
    next_cluster_d = next_cluster_q;
    tap1_d         = tap1;
    tap2_d         = tap2;
    level_d        = level;
    cluster_d      = cluster;
    track_code_d   = track_code;
    code_ref_d     = code_ref;
    rounds_d       = rounds;
    rechoices_d    = rechoices;
    done_d         = 1'b0;

    // the cluster after the one in hand, skipping none but the tracked one
    following = ((state_q == StateHome) ? cluster : visit_q) + 2'd1;
    no_more   = (following == cluster);

    unique case (state_q)
      StateIdle: begin
        if (measure) state_d = StateHome;
      end

      // the acquired clusters are complete one word after choose
      StateChoose: begin
        if (first_word_q) begin
          start_d       = 1'b1;
          clusters_d[0] = weighted(2'd3, acquired[0]);
          clusters_d[1] = weighted(2'd3, acquired[1]);
          clusters_d[2] = weighted(2'd3, acquired[2]);
          clusters_d[3] = weighted(2'd3, acquired[3]);
        end
        if (search_done) begin
          state_d      = StateIdle;
          tap1_d       = best_tap1;
          tap2_d       = best_tap2;
          level_d      = best_level;
          cluster_d    = best_cluster;
          track_code_d = best_code;
          code_ref_d   = best_code;
          done_d       = 1'b1;
        end
      end

      // the loop restarts on leaving, so that the round starts from a fresh average of the home cluster
      StateSpace: begin
        if (spaced_q) state_d = StateHome;
      end

      // the loop's average and settled flags are read from the second word in a state, after its restart
      StateHome: begin
        if (loop_average_valid && !first_word_q) begin
          clusters_d[cluster] = weighted(level, loop_average);
          fresh_d             = 4'b0001 << cluster;
        end
      end

      StatePlan: begin
        if (search_done) begin
          if (found) begin
            state_d       = StateMeasure;
            visit_level_d = best_level;
          end
        end
      end

      StateMeasure: begin
        if (loop_average_valid && !first_word_q) begin
          clusters_d[visit_q] = weighted(visit_level_q, loop_average);
          fresh_d[visit_q]    = 1'b1;
        end
      end

      StateDerive: begin
        state_d = StateSearch;
        start_d = 1'b1;
        unique case (~fresh_q)
          4'b0000: ;
          4'b0001: clusters_d[0] = derived(int'(clusters_q[1]), int'(clusters_q[2]), int'(clusters_q[3]));
          4'b0010: clusters_d[1] = derived(int'(clusters_q[0]), int'(clusters_q[3]), int'(clusters_q[2]));
          4'b0100: clusters_d[2] = derived(int'(clusters_q[0]), int'(clusters_q[3]), int'(clusters_q[1]));
          4'b1000: clusters_d[3] = derived(int'(clusters_q[1]), int'(clusters_q[2]), int'(clusters_q[0]));
          default: begin
            // too few clusters for h1 and h2, so the round ends here
            state_d  = StateSpace;
            start_d  = 1'b0;
            rounds_d = (rounds == '1) ? rounds : rounds + 16'd1;
          end
        endcase
      end

      StateSearch: begin
        if (search_done) begin
          next_tap1_d    = best_tap1;
          next_tap2_d    = best_tap2;
          next_level_d   = best_level;
          next_cluster_d = best_cluster;
          if (found && best_cost + Margin < reference_cost) begin
            state_d = StateGuardMove;
            start_d = 1'b1;
          end else begin
            state_d  = StateSpace;
            rounds_d = (rounds == '1) ? rounds : rounds + 16'd1;
          end
        end
      end

      // the loop moves with the old taps, or else takes the new taps before it moves
      StateGuardMove: begin
        if (search_done) begin
          if (found) begin
            state_d = StateMove;
          end else begin
            state_d = StateGuardTaps;
            start_d = 1'b1;
          end
        end
      end

      StateGuardTaps: begin
        if (search_done) begin
          if (found) begin
            state_d = StateMove;
            tap1_d  = next_tap1_q;
            tap2_d  = next_tap2_q;
          end else begin
            state_d  = StateSpace;
            rounds_d = (rounds == '1) ? rounds : rounds + 16'd1;
          end
        end
      end

      StateMove: begin
        if ((loop_settled && !first_word_q) || timed_out_q) begin
          state_d     = StateSpace;
          tap1_d      = next_tap1_q;
          tap2_d      = next_tap2_q;
          level_d     = next_level_q;
          cluster_d   = next_cluster_q;
          code_ref_d  = code;
          rounds_d    = (rounds == '1) ? rounds : rounds + 16'd1;
          rechoices_d = (rechoices == '1) ? rechoices : rechoices + 16'd1;
        end
      end

      default: state_d = StateIdle;
    endcase

    // next cluster to measure, or the search once every other cluster is done
    if ((state_q == StateHome && loop_average_valid && !first_word_q)
        || (state_q == StatePlan && search_done && !found)
        || (state_q == StateMeasure && ((loop_average_valid && !first_word_q) || timed_out_q))) begin
      visit_d = following;
      if (no_more) begin
        state_d = StateDerive;
      end else begin
        state_d = StatePlan;
        start_d = 1'b1;
      end
    end

    if (!measure && state_q != StateChoose) state_d = StateIdle;

    if (clear) begin
      state_d    = StateIdle;
      tap1_d     = '0;
      tap2_d     = '0;
      level_d    = 2'd3;
      cluster_d  = '0;
      code_ref_d = '0;
      rounds_d    = '0;
      rechoices_d = '0;
    end
    if (choose) state_d = StateChoose;

    // loop target
    unique case (state_d)
      StateMeasure: begin
        loop_cluster_d = visit_d;
        loop_level_d   = visit_level_d;
      end
      StateMove: begin
        loop_cluster_d = next_cluster_d;
        loop_level_d   = next_level_d;
      end
      StatePlan: begin
        loop_cluster_d = loop_cluster;
        loop_level_d   = loop_level;
      end
      default: begin
        loop_cluster_d = cluster_d;
        loop_level_d   = level_d;
      end
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q        <= StateIdle;
      clusters_q     <= '0;
      fresh_q        <= '0;
      visit_q        <= '0;
      visit_level_q  <= 2'd3;
      start_q        <= 1'b0;
      restart_q      <= 1'b0;
      next_tap1_q    <= '0;
      next_tap2_q    <= '0;
      next_level_q   <= 2'd3;
      next_cluster_q <= '0;
      tap1           <= '0;
      tap2           <= '0;
      level          <= 2'd3;
      cluster        <= '0;
      track_code     <= '0;
      code_ref       <= '0;
      loop_cluster   <= '0;
      loop_level     <= 2'd3;
      rounds         <= '0;
      rechoices      <= '0;
      done           <= 1'b0;
    end else begin
      state_q        <= state_d;
      clusters_q     <= clusters_d;
      fresh_q        <= fresh_d;
      visit_q        <= visit_d;
      visit_level_q  <= visit_level_d;
      start_q        <= start_d;
      restart_q      <= (loop_cluster_d != loop_cluster) || (loop_level_d != loop_level)
                     || (state_q == StateSpace && state_d == StateHome);
      next_tap1_q    <= next_tap1_d;
      next_tap2_q    <= next_tap2_d;
      next_level_q   <= next_level_d;
      next_cluster_q <= next_cluster_d;
      tap1           <= tap1_d;
      tap2           <= tap2_d;
      level          <= level_d;
      cluster        <= cluster_d;
      track_code     <= track_code_d;
      code_ref       <= code_ref_d;
      loop_cluster   <= loop_cluster_d;
      loop_level     <= loop_level_d;
      rounds         <= rounds_d;
      rechoices      <= rechoices_d;
      done           <= done_d;
    end
  end

  // WORDS IN A STATE
  // Kept apart from the state logic, which then changes only on events. The count saturates,
  // so a spacing longer than the time-out still ends.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      timer_q      <= '0;
      first_word_q <= 1'b1;
      timed_out_q  <= 1'b0;
      spaced_q     <= 1'b0;
    end else if (state_d != state_q || choose) begin
      timer_q      <= '0;
      first_word_q <= 1'b1;
      timed_out_q  <= 1'b0;
      spaced_q     <= 1'b0;
    end else begin
      first_word_q <= 1'b0;
      if (timer_q != '1) timer_q <= timer_q + 32'd1;
      if (timer_q + 32'd1 >= timeout) timed_out_q <= 1'b1;
      if (timer_q + 32'd1 >= round_spacing) spaced_q <= 1'b1;
    end
  end

  // the sequencer restarts the loop itself outside LOCKED
  assign loop_restart = restart_q && measure;
  assign measuring    = (state_q != StateIdle) && (state_q != StateChoose)
                     && (loop_cluster != cluster || loop_level != level || !loop_settled);

  // ISI
  always_comb begin
    int a0, a1, a2, a3;
    a0 = int'(clusters_q[0]);
    a1 = int'(clusters_q[1]);
    a2 = int'(clusters_q[2]);
    a3 = int'(clusters_q[3]);
    h1 = 14'(a0 + a1 - a2 - a3);
    h2 = 14'(a0 - a1 + a2 - a3);
  end

endmodule
