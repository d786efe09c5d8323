// Calibration sequencer with time-outs and fail causes.
module vibrad_sequencer (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             enable,
  input  logic             restart,
  input  logic [31:0]      settle_words,
  input  logic [31:0]      signal_timeout,
  input  logic [31:0]      acquire_timeout,
  input  logic [31:0]      limit_timeout,
  input  logic [31:0]      lock_timeout,
  input  logic [5:0]       start_code,
  input  logic [15:0]      above_plus,     // symbols above +1 LSB
  input  logic [15:0]      above_minus,    // symbols above -1 LSB

  // FS loop
  output logic             loop_run,
  output logic             loop_restart,
  output logic             loop_load,
  output logic [5:0]       loop_code,
  output logic [1:0]       loop_cluster,
  output logic [1:0]       loop_level,
  input  logic             loop_at_limit,
  input  logic             loop_settled,
  input  logic             loop_average_valid,
  input  logic [7:0]       loop_average,

  // tap choice
  output logic             choose,
  input  logic             choose_done,
  input  logic [5:0]       track_code,
  input  logic [1:0]       track_cluster,  // loop target in TRACK, CHECK and LOCKED
  input  logic [1:0]       track_level,

  input  logic             prbs_sync,
  output logic             count_enable,
  output logic             resetting,      // state RESET
  output logic             dfe_on,
  output logic [2:0]       state,
  output logic [2:0]       cause,
  output logic             locked,
  output logic             fail,
  output logic [3:0][7:0]  clusters
);

  typedef enum logic [2:0] {
    StateReset   = 3'd0,
    StateSettle  = 3'd1,
    StateAcquire = 3'd2,
    StateTrack   = 3'd3,
    StateCheck   = 3'd4,
    StateLocked  = 3'd5,
    StateFail    = 3'd6
  } state_e;

  typedef enum logic [1:0] {
    StepSignal,
    StepCluster,
    StepChoose
  } step_e;

  typedef enum logic [2:0] {
    CauseNone           = 3'd0,
    CauseNoSignal       = 3'd1,
    CauseDacLimit       = 3'd2,
    CauseAcquireTimeout = 3'd3,
    CauseNoLock         = 3'd4
  } cause_e;

  state_e          state_q, state_d;
  step_e           step_q, step_d;
  cause_e          cause_q, cause_d;
  logic [1:0]      index_q, index_d;        // cluster under acquisition
  logic [31:0]     timer_q, timer_d;
  logic [31:0]     limit_q, limit_d;        // words spent at a code limit
  logic            seen_high_q, seen_high_d;
  logic            seen_low_q, seen_low_d;
  logic            dfe_on_d;
  logic [3:0][7:0] clusters_d;

  // SIGNAL CHECK
  // A word holds signal on either side when a symbol is above +1 LSB or below -1 LSB.
  logic word_high, word_low;

  assign word_high = |above_plus;
  assign word_low  = |(~above_minus);

  // NEXT STATE
  always_comb begin
    logic timer_reset;

    state_d      = state_q;
    step_d       = step_q;
    cause_d      = cause_q;
    index_d      = index_q;
    seen_high_d  = seen_high_q;
    seen_low_d   = seen_low_q;
    dfe_on_d     = dfe_on;
    clusters_d   = clusters;
    timer_reset  = 1'b0;
    loop_run     = 1'b0;
    loop_restart = 1'b0;
    loop_load    = 1'b0;
    loop_code    = start_code;
    loop_cluster = track_cluster;
    loop_level   = track_level;
    choose       = 1'b0;

    unique case (state_q)
      StateReset: begin
        loop_restart = 1'b1;
        loop_load    = 1'b1;
        dfe_on_d     = 1'b0;
        cause_d      = CauseNone;
        timer_reset  = 1'b1;
        if (enable) state_d = StateSettle;
      end

      StateSettle: begin
        if (timer_q >= settle_words) begin
          state_d     = StateAcquire;
          step_d      = StepSignal;
          seen_high_d = 1'b0;
          seen_low_d  = 1'b0;
          timer_reset = 1'b1;
        end
      end

      StateAcquire: begin
        loop_cluster = index_q;
        loop_level   = 2'd3;
        unique case (step_q)
          StepSignal: begin
            seen_high_d = seen_high_q | word_high;
            seen_low_d  = seen_low_q | word_low;
            if (seen_high_d && seen_low_d) begin
              step_d       = StepCluster;
              index_d      = 2'd0;
              loop_restart = 1'b1;
              timer_reset  = 1'b1;
            end else if (timer_q >= signal_timeout) begin
              state_d = StateFail;
              cause_d = CauseNoSignal;
            end
          end

          StepCluster: begin
            loop_run = 1'b1;
            if (loop_average_valid) begin
              clusters_d[index_q] = loop_average;
              loop_restart        = 1'b1;
              timer_reset         = 1'b1;
              index_d             = index_q + 2'd1;
              if (index_q == 2'd3) begin
                step_d = StepChoose;
                choose = 1'b1;
              end
            end else if (timer_q >= acquire_timeout) begin
              state_d = StateFail;
              cause_d = CauseAcquireTimeout;
            end
          end

          StepChoose: begin
            if (choose_done) begin
              state_d      = StateTrack;
              loop_restart = 1'b1;
              loop_load    = 1'b1;
              loop_code    = track_code;
              dfe_on_d     = 1'b1;
              timer_reset  = 1'b1;
            end
          end

          default: begin
            state_d = StateFail;
            cause_d = CauseAcquireTimeout;
          end
        endcase
      end

      StateTrack: begin
        loop_run = 1'b1;
        if (loop_settled) begin
          state_d     = StateCheck;
          timer_reset = 1'b1;
        end else if (timer_q >= acquire_timeout) begin
          state_d = StateFail;
          cause_d = CauseAcquireTimeout;
        end
      end

      StateCheck: begin
        loop_run = 1'b1;
        if (prbs_sync) begin
          state_d = StateLocked;
        end else if (timer_q >= lock_timeout) begin
          state_d = StateFail;
          cause_d = CauseNoLock;
        end
      end

      StateLocked: begin
        loop_run = 1'b1;
      end

      StateFail: ;

      default: state_d = StateFail;
    endcase

    // a code held at its limit ends every state in which the loop runs
    if (loop_run && limit_q >= limit_timeout) begin
      state_d = StateFail;
      cause_d = CauseDacLimit;
    end

    if (!enable || restart) state_d = StateReset;

    timer_d = timer_reset ? 32'd0 : (timer_q == '1 ? timer_q : timer_q + 32'd1);
    limit_d = (loop_run && loop_at_limit) ? (limit_q == '1 ? limit_q : limit_q + 32'd1) : 32'd0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q     <= StateReset;
      step_q      <= StepSignal;
      cause_q     <= CauseNone;
      index_q     <= 2'd0;
      timer_q     <= '0;
      limit_q     <= '0;
      seen_high_q <= 1'b0;
      seen_low_q  <= 1'b0;
      dfe_on      <= 1'b0;
      clusters    <= '0;
      locked      <= 1'b0;
      fail        <= 1'b0;
    end else begin
      state_q     <= state_d;
      step_q      <= step_d;
      cause_q     <= cause_d;
      index_q     <= index_d;
      timer_q     <= timer_d;
      limit_q     <= limit_d;
      seen_high_q <= seen_high_d;
      seen_low_q  <= seen_low_d;
      dfe_on      <= dfe_on_d;
      clusters    <= clusters_d;
      locked      <= (state_d == StateLocked);
      fail        <= (state_d == StateFail);
    end
  end

  assign state        = state_q;
  assign cause        = cause_q;
  assign count_enable = (state_q == StateLocked);
  assign resetting    = (state_q == StateReset);

endmodule
