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
  output logic [31:0] error_count,
  output logic [31:0] bit_count
);

  localparam int SyncBits = $clog2(SyncWords + 2);   // at least one bit
  localparam logic [SyncBits-1:0] Enough = SyncBits'(SyncWords);

  logic [30:0]         history_q, history_d;   // last 31 bits, newest in bit 30
  logic [SyncBits-1:0] clean_q, clean_d;
  logic                sync_d;
  logic [31:0]         error_count_d, bit_count_d;

  // PREDICTION
  // Out of lock each bit is predicted from the received bits, so a bit error shows up three
  // times and the checker locks after SyncWords clean words. In lock the prediction runs
  // on from its own bits and every bit error counts once.
  logic [15:0] self_errors, locked_errors;
  logic [30:0] received_next, predicted_next;

  always_comb begin
    logic [46:0] received, predicted;
    received  = {data, history_q};
    predicted = {16'b0, history_q};
    if (prbs31) begin
      self_errors      = received[46:31] ^ received[18:3] ^ received[15:0];
      predicted[46:31] = predicted[18:3] ^ predicted[15:0];
    end else begin
      self_errors = received[46:31] ^ received[40:25] ^ received[39:24];
      for (int n = 31; n < 47; n++) predicted[n] = predicted[n-6] ^ predicted[n-7];
    end
    locked_errors  = received[46:31] ^ predicted[46:31];
    received_next  = received[46:16];
    predicted_next = predicted[46:16];
  end

  // SYNC AND COUNTS
  always_comb begin
    int   errors;
    logic [32:0] error_sum;
    logic [32:0] bit_sum;

    errors = 0;
    for (int n = 0; n < 16; n++) errors += int'(locked_errors[n]);

    history_d     = sync ? predicted_next : received_next;
    clean_d       = clean_q;
    sync_d        = sync;
    error_count_d = error_count;
    bit_count_d   = bit_count;

    // an all-zero word passes the self check, so it never counts towards lock
    if (!sync) begin
      if (self_errors != '0 || data == '0) clean_d = '0;
      else if (clean_q != Enough)          clean_d = clean_q + 1'b1;
      if (clean_d == Enough) sync_d = 1'b1;
    end else if (errors >= int'(LossErrors)) begin
      sync_d  = 1'b0;
      clean_d = '0;
    end

    error_sum = {1'b0, error_count} + 33'(errors);
    bit_sum   = {1'b0, bit_count} + 33'd16;
    if (clear) begin
      error_count_d = '0;
      bit_count_d   = '0;
    end else if (count_enable && sync) begin
      error_count_d = error_sum[32] ? '1 : error_sum[31:0];
      bit_count_d   = bit_sum[32]   ? '1 : bit_sum[31:0];
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history_q   <= '0;
      clean_q     <= '0;
      sync        <= 1'b0;
      error_count <= '0;
      bit_count   <= '0;
    end else begin
      history_q   <= history_d;
      clean_q     <= clean_d;
      sync        <= sync_d;
      error_count <= error_count_d;
      bit_count   <= bit_count_d;
    end
  end

endmodule
