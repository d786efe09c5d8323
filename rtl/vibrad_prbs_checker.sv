// Self-synchronising PRBS7 and PRBS31 checker, sixteen bits a word.
module vibrad_prbs_checker #(
  parameter int unsigned SyncWords  = 4,
  parameter int unsigned LossErrors = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] data,          // oldest in bit 0
  input  logic        prbs31,        // x^31 + x^28 + 1, else x^7 + x^6 + 1
  input  logic        count_enable,
  input  logic        clear,
  output logic        sync,
  output logic        sync_lost,     // sticky, a loss while counting
  output logic [15:0] sync_losses,   // saturating
  output logic [31:0] error_count,
  output logic [31:0] bit_count
);

  localparam int SyncBits = $clog2(SyncWords + 2);   // at least one bit
  localparam logic [SyncBits-1:0] Enough = SyncBits'(SyncWords);
  localparam logic [4:0]          Loss   = 5'(LossErrors);

  logic [30:0]         history_q, history_d;   // last 31 bits, newest in bit 30
  logic [SyncBits-1:0] clean_q, clean_d;
  logic                sync_d, lost, sync_lost_d;
  logic [15:0]         sync_losses_d;
  logic [31:0]         error_count_d, bit_count_d;

  // PREDICTION
  // Out of lock each bit is predicted from the received bits, so a bit error shows up three
  // times and the checker locks after SyncWords clean words. In lock the prediction runs
  // on from its own bits and every bit error counts once.
  logic [15:0] self_errors, locked_errors, predicted;
  logic [4:0]  errors;
  logic [5:0]  predicted_early, predicted_middle;
  logic [3:0]  predicted_late;
  logic [46:0] received;

  assign received = {data, history_q};

  // PRBS7 in three steps, since its taps reach back into the same word
  assign predicted_early  = history_q[30:25] ^ history_q[29:24];
  assign predicted_middle = predicted_early ^ {predicted_early[4:0], history_q[30]};
  assign predicted_late   = predicted_middle[3:0] ^ {predicted_middle[2:0], predicted_early[5]};

  always_comb begin
    if (prbs31) begin
      self_errors = received[46:31] ^ received[18:3] ^ received[15:0];
      predicted   = history_q[18:3] ^ history_q[15:0];
    end else begin
      self_errors = received[46:31] ^ received[40:25] ^ received[39:24];
      predicted   = {predicted_late, predicted_middle, predicted_early};
    end
  end

  assign locked_errors = data ^ predicted;

  vibrad_popcount u_error_count (
    .bits  (locked_errors),
    .count (errors)
  );

  // SYNC AND COUNTS
  always_comb begin
    logic [32:0] error_sum;
    logic [32:0] bit_sum;

    history_d     = sync ? {predicted, history_q[30:16]} : received[46:16];
    clean_d       = clean_q;
    sync_d        = sync;
    error_count_d = error_count;
    bit_count_d   = bit_count;
    sync_lost_d   = sync_lost;
    sync_losses_d = sync_losses;
    lost          = 1'b0;

    // an all-zero word passes the self check, so it never counts towards lock
    if (!sync) begin
      if (self_errors != '0 || data == '0) clean_d = '0;
      else if (clean_q != Enough)          clean_d = clean_q + 1'b1;
      if (clean_d == Enough) sync_d = 1'b1;
    end else if (errors >= Loss) begin
      sync_d  = 1'b0;
      clean_d = '0;
      lost    = count_enable;
    end

    // The counts stop out of sync, so a loss in LOCKED is held until they are cleared.
    error_sum = {1'b0, error_count} + 33'(errors);
    bit_sum   = {1'b0, bit_count} + 33'd16;
    if (clear) begin
      error_count_d = '0;
      bit_count_d   = '0;
      sync_lost_d   = 1'b0;
      sync_losses_d = '0;
    end else begin
      if (count_enable && sync) begin
        error_count_d = error_sum[32] ? '1 : error_sum[31:0];
        bit_count_d   = bit_sum[32]   ? '1 : bit_sum[31:0];
      end
      if (lost) begin
        sync_lost_d = 1'b1;
        if (sync_losses != '1) sync_losses_d = sync_losses + 1'b1;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history_q   <= '0;
      clean_q     <= '0;
      sync        <= 1'b0;
      error_count <= '0;
      bit_count   <= '0;
      sync_lost   <= 1'b0;
      sync_losses <= '0;
    end else begin
      history_q   <= history_d;
      clean_q     <= clean_d;
      sync        <= sync_d;
      error_count <= error_count_d;
      bit_count   <= bit_count_d;
      sync_lost   <= sync_lost_d;
      sync_losses <= sync_losses_d;
    end
  end

endmodule
