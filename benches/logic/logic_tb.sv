// Testbench wrapper that clocks vibrad_rx_logic and feeds its four sub-ADC inputs one word at a time.
`timescale 1ps / 1ps

module logic_tb;

  localparam int HalfPeriodPs = 250;
  localparam int PhasePs = 125;

  logic [3:0]   cap = '0;
  logic         rst_n;
  logic [111:0] word = '0;  // symbol s at [7*s +: 7], oldest first
  logic         frame = 1'b0;  // rises when the next word may be written
  logic [6:0]   adc [4];

  logic        word_clk;
  logic [15:0] data;
  logic [5:0]  fs_code;
  logic        locked;
  logic        fail;

  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;

  // CAPTURE CLOCKS
  for (genvar k = 0; k < 4; k++) begin : g_clock
    initial begin
      #(k * PhasePs);
      forever #HalfPeriodPs cap[k] = ~cap[k];
    end
  end

  // SUB-ADC FEED
  // Each input changes on the falling edge of its own cap[k], halfway between its sampling edges. A sub-ADC
  // copies its four symbols at the start of a frame, so the word may change for the rest of the frame.
  for (genvar k = 0; k < 4; k++) begin : g_feed
    logic [1:0]  slot = '0;
    logic [20:0] queue = '0;

    initial adc[k] = '0;

    always @(negedge cap[k]) begin
      if (slot == 2'd0) begin
        adc[k] <= word[7 * k +: 7];
        queue  <= {word[7 * (12 + k) +: 7], word[7 * (8 + k) +: 7], word[7 * (4 + k) +: 7]};
      end else begin
        adc[k] <= queue[6:0];
        queue  <= queue >> 7;
      end
      slot <= slot + 2'd1;
    end
  end

  always @(negedge cap[3]) begin
    if (g_feed[3].slot == 2'd0) frame <= 1'b1;
    else if (g_feed[3].slot == 2'd2) frame <= 1'b0;
  end

  vibrad_rx_logic dut (
    .cap      (cap),
    .rst_n    (rst_n),
    .adc0     (adc[0]),
    .adc1     (adc[1]),
    .adc2     (adc[2]),
    .adc3     (adc[3]),
    .word_clk (word_clk),
    .data     (data),
    .fs_code  (fs_code),
    .locked   (locked),
    .fail     (fail),
    .psel     (psel),
    .penable  (penable),
    .pwrite   (pwrite),
    .paddr    (paddr),
    .pwdata   (pwdata),
    .prdata   (prdata),
    .pready   (pready),
    .pslverr  (pslverr)
  );

endmodule
