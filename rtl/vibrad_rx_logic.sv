// Receiver slice logic: capture, decode, DFE, FS loop, PRBS check and registers.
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
  parameter int unsigned HysteresisCodes     = 2,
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

endmodule
