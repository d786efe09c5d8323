// APB slave with the control, status and calibration registers.
module vibrad_apb_regs #(
  parameter int unsigned SettleWords         = 25000,
  parameter int unsigned SignalTimeoutWords  = 4096,
  parameter int unsigned AcquireTimeoutWords = 65536,
  parameter int unsigned LimitTimeoutWords   = 4096,
  parameter int unsigned LockTimeoutWords    = 4096,
  parameter int unsigned StartCode           = 31,
  parameter int unsigned RoundSpacingWords   = 16384
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              psel,
  input  logic              penable,
  input  logic              pwrite,
  input  logic [7:0]        paddr,
  input  logic [31:0]       pwdata,
  output logic [31:0]       prdata,
  output logic              pready,
  output logic              pslverr,

  // control
  output logic              enable,
  output logic              prbs31,
  output logic              invert,
  output logic              restart,
  output logic              clear_counts,
  output logic [31:0]       settle_words,
  output logic [31:0]       signal_timeout,
  output logic [31:0]       acquire_timeout,
  output logic [31:0]       limit_timeout,
  output logic [31:0]       lock_timeout,
  output logic [5:0]        start_code,
  output logic [31:0]       round_spacing,

  // status
  input  logic [2:0]        state,
  input  logic              locked,
  input  logic              fail,
  input  logic              dfe_on,
  input  logic              prbs_sync,
  input  logic              sync_lost,
  input  logic [2:0]        cause,
  input  logic [5:0]        fs_code,
  input  logic [5:0]        code_ref,
  input  logic signed [2:0] tap1,
  input  logic signed [2:0] tap2,
  input  logic [1:0]        level,
  input  logic [1:0]        cluster,
  input  logic [3:0][7:0]   clusters,
  input  logic              measuring,
  input  logic [15:0]       rounds,
  input  logic [15:0]       rechoices,
  input  logic signed [13:0] isi_h1,
  input  logic signed [13:0] isi_h2,
  input  logic [31:0]       error_count,
  input  logic [31:0]       bit_count,
  input  logic [15:0]       sync_losses
);

  // ADDRESS MAP
  localparam logic [7:0] AddrControl        = 8'h00;
  localparam logic [7:0] AddrStatus         = 8'h04;
  localparam logic [7:0] AddrFailCause      = 8'h08;
  localparam logic [7:0] AddrFsCode         = 8'h0C;
  localparam logic [7:0] AddrTaps           = 8'h10;
  localparam logic [7:0] AddrClusters       = 8'h14;
  localparam logic [7:0] AddrErrorCount     = 8'h18;
  localparam logic [7:0] AddrBitCount       = 8'h1C;
  localparam logic [7:0] AddrSettleWords    = 8'h20;
  localparam logic [7:0] AddrSignalTimeout  = 8'h24;
  localparam logic [7:0] AddrAcquireTimeout = 8'h28;
  localparam logic [7:0] AddrLimitTimeout   = 8'h2C;
  localparam logic [7:0] AddrLockTimeout    = 8'h30;
  localparam logic [7:0] AddrStartCode      = 8'h34;
  localparam logic [7:0] AddrIsi            = 8'h38;
  localparam logic [7:0] AddrRounds         = 8'h3C;
  localparam logic [7:0] AddrRoundSpacing   = 8'h40;
  localparam logic [7:0] AddrSyncLosses     = 8'h44;

  logic        access, write;
  logic        mapped, writable;
  logic [31:0] read_data;

  assign access = psel && penable;
  assign write  = access && pwrite;

  // DECODE AND READ
  always_comb begin
    mapped    = 1'b1;
    writable  = 1'b0;
    read_data = '0;
    unique case (paddr)
      AddrControl: begin
        writable  = 1'b1;
        read_data = {29'd0, invert, prbs31, enable};
      end
      AddrStatus:         read_data = {22'd0, sync_lost, measuring, prbs_sync, dfe_on, fail, locked, 1'b0,
                                       state};
      AddrFailCause:      read_data = {29'd0, cause};
      AddrFsCode:         read_data = {18'd0, code_ref, 2'd0, fs_code};
      AddrTaps:           read_data = {18'd0, cluster, 2'd0, level, 1'b0, tap2, 1'b0, tap1};
      AddrClusters:       read_data = clusters;
      AddrIsi:            read_data = {{2{isi_h2[13]}}, isi_h2, {2{isi_h1[13]}}, isi_h1};
      AddrRounds:         read_data = {rechoices, rounds};
      AddrErrorCount:     read_data = error_count;
      AddrBitCount:       read_data = bit_count;
      AddrSyncLosses:     read_data = {16'd0, sync_losses};
      AddrSettleWords: begin
        writable  = 1'b1;
        read_data = settle_words;
      end
      AddrSignalTimeout: begin
        writable  = 1'b1;
        read_data = signal_timeout;
      end
      AddrAcquireTimeout: begin
        writable  = 1'b1;
        read_data = acquire_timeout;
      end
      AddrLimitTimeout: begin
        writable  = 1'b1;
        read_data = limit_timeout;
      end
      AddrLockTimeout: begin
        writable  = 1'b1;
        read_data = lock_timeout;
      end
      AddrStartCode: begin
        writable  = 1'b1;
        read_data = {26'd0, start_code};
      end
      AddrRoundSpacing: begin
        writable  = 1'b1;
        read_data = round_spacing;
      end
      default: mapped = 1'b0;
    endcase
  end

  assign prdata  = (psel && !pwrite) ? read_data : '0;
  assign pready  = 1'b1;
  assign pslverr = access && (!mapped || (pwrite && !writable));

  // WRITE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable          <= 1'b1;
      prbs31          <= 1'b0;
      invert          <= 1'b0;
      restart         <= 1'b0;
      clear_counts    <= 1'b0;
      settle_words    <= 32'(SettleWords);
      signal_timeout  <= 32'(SignalTimeoutWords);
      acquire_timeout <= 32'(AcquireTimeoutWords);
      limit_timeout   <= 32'(LimitTimeoutWords);
      lock_timeout    <= 32'(LockTimeoutWords);
      start_code      <= 6'(StartCode);
      round_spacing   <= 32'(RoundSpacingWords);
    end else begin
      restart      <= write && paddr == AddrControl && pwdata[3];
      clear_counts <= write && paddr == AddrControl && pwdata[4];
      if (write) begin
        unique case (paddr)
          AddrControl: begin
            enable <= pwdata[0];
            prbs31 <= pwdata[1];
            invert <= pwdata[2];
          end
          AddrSettleWords:    settle_words    <= pwdata;
          AddrSignalTimeout:  signal_timeout  <= pwdata;
          AddrAcquireTimeout: acquire_timeout <= pwdata;
          AddrLimitTimeout:   limit_timeout   <= pwdata;
          AddrLockTimeout:    lock_timeout    <= pwdata;
          AddrStartCode:      start_code      <= pwdata[5:0];
          AddrRoundSpacing:   round_spacing   <= pwdata;
          default: ;
        endcase
      end
    end
  end

endmodule
