// Top level of the receiver slice's logic.
module vibrad_rx_logic #(
  parameter int unsigned SettleWords         = 25000, // settle time after reset, words
  parameter int unsigned SignalTimeoutWords  = 4096,
  parameter int unsigned AcquireTimeoutWords = 65536,
  parameter int unsigned LimitTimeoutWords   = 4096,
  parameter int unsigned LockTimeoutWords    = 4096,
  parameter int unsigned StartCode           = 31,
  parameter int unsigned CodeMin             = 0,
  parameter int unsigned CodeMax             = 63,
  parameter int unsigned IntegratorLimit     = 64,    // net votes for one code step
  parameter int unsigned LadderSettleWords   = 8,     // votes ignored after a step
  parameter int unsigned SettleReversals     = 4,
  parameter int unsigned AverageWordsLog2    = 8,
  parameter int unsigned GuardLog2           = 2,     // measurement rounding at most h0 / 2^GuardLog2
  parameter int unsigned RoundSpacingWords   = 16384, // reset value of ROUND_SPACING
  parameter int unsigned RechooseMarginSteps = 1,     // rounding gain that changes the taps, DAC steps
  parameter int unsigned SyncWords           = 4,     // clean words before PRBS lock
  parameter int unsigned LossErrors          = 4      // errors in one word that drop lock
) (
  input  logic [3:0]  cap,
  input  logic        rst_n,
  input  logic [6:0]  adc0,
  input  logic [6:0]  adc1,
  input  logic [6:0]  adc2,
  input  logic [6:0]  adc3,
  output logic        word_clk,
  output logic [15:0] data,
  output logic [5:0]  fs_code,
  output logic        locked,
  output logic        fail,

  // APB slave on word_clk
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr
);

  localparam logic [1:0] CountAtRelease = 2'd3;   // word dividers, so that no word is split

  logic [3:0]            cap_rst_n;
  logic                  word_rst_n;
  logic [3:0][6:0]       adc;
  logic [3:0][6:0][3:0]  samples;                // [k][j][i] sub-ADC k, threshold j, sample i
  logic [3:0][6:0][3:0]  retimed;
  logic [6:0][15:0]      raw;                    // [j][n] threshold j of symbol n
  logic [6:0][15:0]      therm;
  logic [6:0][15:0]      decided_therm;
  logic [1:0]            previous;

  logic                  enable, prbs31, invert, restart, clear_counts;
  logic [31:0]           settle_words, signal_timeout, acquire_timeout, limit_timeout, lock_timeout;
  logic [31:0]           round_spacing;
  logic [5:0]            start_code;

  logic                  loop_run, loop_load;
  logic [5:0]            loop_code;
  logic [1:0]            loop_cluster, loop_level;
  logic                  loop_at_limit, loop_settled, loop_average_valid;
  logic [7:0]            loop_average;

  logic                  choose, choose_done, loop_restart_seq, loop_restart_track;
  logic signed [2:0]     tap1, tap2;
  logic [1:0]            track_level, track_cluster, target_level, target_cluster;
  logic [5:0]            track_code, code_ref;
  logic                  measuring;
  logic [15:0]           rounds, rechoices;
  logic signed [13:0]    isi_h1, isi_h2;

  logic                  prbs_sync, sync_lost, count_enable, resetting, dfe_on;
  logic [2:0]            state, cause;
  logic [3:0][7:0]       clusters;
  logic [31:0]           error_count, bit_count;
  logic [15:0]           sync_losses;

  // CLOCKS AND RESETS
  vibrad_capture_reset u_capture_reset (
    .cap       (cap),
    .rst_n     (rst_n),
    .cap_rst_n (cap_rst_n)
  );

  vibrad_word_clock #(
    .ResetCount (CountAtRelease)
  ) u_word_clock (
    .clk      (cap[0]),
    .rst_n    (cap_rst_n[0]),
    .word_clk (word_clk)
  );

  vibrad_reset_sync u_word_reset_sync (
    .clk        (word_clk),
    .rst_n      (rst_n),
    .rst_sync_n (word_rst_n)
  );

  // CAPTURE, DEMULTIPLEXER AND CROSSING
  assign adc = {adc3, adc2, adc1, adc0};

  for (genvar k = 0; k < 4; k++) begin : g_phase
    vibrad_capture u_capture (
      .clk     (cap[k]),
      .rst_n   (cap_rst_n[k]),
      .adc     (adc[k]),
      .samples (samples[k])
    );

    // cap[1] leaves reset one edge after the other domains, so its divider starts a count on
    vibrad_crossing #(
      .ResetCount (k == 1 ? CountAtRelease + 2'd1 : CountAtRelease)
    ) u_crossing (
      .cap_clk      (cap[k]),
      .cap_rst_n    (cap_rst_n[k]),
      .samples      (samples[k]),
      .word_clk     (word_clk),
      .word_rst_n   (word_rst_n),
      .word_samples (retimed[k])
    );
  end

  // symbol 4i + k is sample i of sub-ADC k
  for (genvar j = 0; j < 7; j++) begin : g_threshold
    assign raw[j] = {retimed[3][j][3], retimed[2][j][3], retimed[1][j][3], retimed[0][j][3],
                     retimed[3][j][2], retimed[2][j][2], retimed[1][j][2], retimed[0][j][2],
                     retimed[3][j][1], retimed[2][j][1], retimed[1][j][1], retimed[0][j][1],
                     retimed[3][j][0], retimed[2][j][0], retimed[1][j][0], retimed[0][j][0]};
  end

  // DECODER AND DFE
  vibrad_decoder u_decoder (
    .clk   (word_clk),
    .rst_n (word_rst_n),
    .raw   (raw),
    .therm (therm)
  );

  vibrad_dfe u_dfe (
    .clk       (word_clk),
    .rst_n     (word_rst_n),
    .enable    (dfe_on),
    .tap1      (tap1),
    .tap2      (tap2),
    .therm     (therm),
    .decisions (data),
    .therm_out (decided_therm),
    .previous  (previous)
  );

  // FS LOOP AND TAP CHOICE
  vibrad_fs_loop #(
    .CodeMin           (CodeMin),
    .CodeMax           (CodeMax),
    .ResetCode         (StartCode),
    .IntegratorLimit   (IntegratorLimit),
    .LadderSettleWords (LadderSettleWords),
    .SettleReversals   (SettleReversals),
    .AverageWordsLog2  (AverageWordsLog2)
  ) u_fs_loop (
    .clk           (word_clk),
    .rst_n         (word_rst_n),
    .run           (loop_run),
    .restart       (loop_restart_seq || loop_restart_track),
    .load          (loop_load),
    .load_code     (loop_code),
    .cluster       (loop_cluster),
    .level         (loop_level),
    .decisions     (data),
    .previous      (previous),
    .therm         (decided_therm),
    .code          (fs_code),
    .at_limit      (loop_at_limit),
    .settled       (loop_settled),
    .average_valid (loop_average_valid),
    .average       (loop_average)
  );

  vibrad_tracker #(
    .CodeMin             (CodeMin),
    .CodeMax             (CodeMax),
    .GuardLog2           (GuardLog2),
    .RechooseMarginSteps (RechooseMarginSteps)
  ) u_tracker (
    .clk                (word_clk),
    .rst_n              (word_rst_n),
    .clear              (resetting),
    .choose             (choose),
    .measure            (count_enable),
    .acquired           (clusters),
    .timeout            (acquire_timeout),
    .round_spacing      (round_spacing),
    .code               (fs_code),
    .loop_settled       (loop_settled),
    .loop_average_valid (loop_average_valid),
    .loop_average       (loop_average),
    .done               (choose_done),
    .tap1               (tap1),
    .tap2               (tap2),
    .level              (track_level),
    .cluster            (track_cluster),
    .track_code         (track_code),
    .code_ref           (code_ref),
    .loop_cluster       (target_cluster),
    .loop_level         (target_level),
    .loop_restart       (loop_restart_track),
    .measuring          (measuring),
    .rounds             (rounds),
    .rechoices          (rechoices),
    .h1                 (isi_h1),
    .h2                 (isi_h2)
  );

  // SEQUENCER
  vibrad_sequencer u_sequencer (
    .clk                (word_clk),
    .rst_n              (word_rst_n),
    .enable             (enable),
    .restart            (restart),
    .settle_words       (settle_words),
    .signal_timeout     (signal_timeout),
    .acquire_timeout    (acquire_timeout),
    .limit_timeout      (limit_timeout),
    .lock_timeout       (lock_timeout),
    .start_code         (start_code),
    .above_plus         (decided_therm[4]),
    .above_minus        (decided_therm[2]),
    .loop_run           (loop_run),
    .loop_restart       (loop_restart_seq),
    .loop_load          (loop_load),
    .loop_code          (loop_code),
    .loop_cluster       (loop_cluster),
    .loop_level         (loop_level),
    .loop_at_limit      (loop_at_limit),
    .loop_settled       (loop_settled),
    .loop_average_valid (loop_average_valid),
    .loop_average       (loop_average),
    .choose             (choose),
    .choose_done        (choose_done),
    .track_code         (track_code),
    .track_cluster      (target_cluster),
    .track_level        (target_level),
    .prbs_sync          (prbs_sync),
    .count_enable       (count_enable),
    .resetting          (resetting),
    .dfe_on             (dfe_on),
    .state              (state),
    .cause              (cause),
    .locked             (locked),
    .fail               (fail),
    .clusters           (clusters)
  );

  // PRBS CHECKER
  vibrad_prbs_checker #(
    .SyncWords  (SyncWords),
    .LossErrors (LossErrors)
  ) u_prbs_checker (
    .clk          (word_clk),
    .rst_n        (word_rst_n),
    .data         (invert ? ~data : data),
    .prbs31       (prbs31),
    .count_enable (count_enable),
    .clear        (clear_counts || resetting),
    .sync         (prbs_sync),
    .sync_lost    (sync_lost),
    .sync_losses  (sync_losses),
    .error_count  (error_count),
    .bit_count    (bit_count)
  );

  // REGISTERS
  vibrad_apb_regs #(
    .SettleWords         (SettleWords),
    .SignalTimeoutWords  (SignalTimeoutWords),
    .AcquireTimeoutWords (AcquireTimeoutWords),
    .LimitTimeoutWords   (LimitTimeoutWords),
    .LockTimeoutWords    (LockTimeoutWords),
    .StartCode           (StartCode),
    .RoundSpacingWords   (RoundSpacingWords)
  ) u_apb_regs (
    .clk             (word_clk),
    .rst_n           (word_rst_n),
    .psel            (psel),
    .penable         (penable),
    .pwrite          (pwrite),
    .paddr           (paddr),
    .pwdata          (pwdata),
    .prdata          (prdata),
    .pready          (pready),
    .pslverr         (pslverr),
    .enable          (enable),
    .prbs31          (prbs31),
    .invert          (invert),
    .restart         (restart),
    .clear_counts    (clear_counts),
    .settle_words    (settle_words),
    .signal_timeout  (signal_timeout),
    .acquire_timeout (acquire_timeout),
    .limit_timeout   (limit_timeout),
    .lock_timeout    (lock_timeout),
    .start_code      (start_code),
    .round_spacing   (round_spacing),
    .state           (state),
    .locked          (locked),
    .fail            (fail),
    .dfe_on          (dfe_on),
    .prbs_sync       (prbs_sync),
    .sync_lost       (sync_lost),
    .cause           (cause),
    .fs_code         (fs_code),
    .code_ref        (code_ref),
    .tap1            (tap1),
    .tap2            (tap2),
    .level           (track_level),
    .cluster         (track_cluster),
    .clusters        (clusters),
    .measuring       (measuring),
    .rounds          (rounds),
    .rechoices       (rechoices),
    .isi_h1          (isi_h1),
    .isi_h2          (isi_h2),
    .error_count     (error_count),
    .bit_count       (bit_count),
    .sync_losses     (sync_losses)
  );

endmodule
