// Testbench wrapper that clocks vibrad_rx_logic and feeds its four sub-ADC inputs from a line model's levels.
`timescale 1ps / 1ps

module logic_tb;

  localparam int HalfPeriodPs = 250;
  localparam int PhasePs      = 125;
  localparam int ChunkWords   = 1024;
  localparam int ChunkSymbols = 16 * ChunkWords;
  localparam int PollWords    = 64;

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

  // LINE
  // The line model writes, for every symbol, the FS code at which each threshold's bit changes, a chunk of
  // words at a time into one bank while the other is fed. The LSB grows with the code, so a bit above the
  // middle threshold is set below its code, a bit under it is set from its code on, and the middle bit does
  // not depend on the code. Each word's bits then follow the FS code of its frame with no simulator call and
  // no loop over thresholds. Bit 49 of a symbol flips the middle bit where both neighbours agree with it (a
  // bubble).
  logic [49:0]        limits [2 * ChunkSymbols];
  logic [15:0][49:0]  current;
  logic [111:0]       thermometer;
  logic [15:0]        marked;

  for (genvar symbol = 0; symbol < 16; symbol++) begin : g_symbol
    for (genvar j = 0; j < 7; j++) begin : g_threshold
      if (j < 3) begin : g_below
        assign thermometer[7 * symbol + j] = ({1'b0, fs_code} >= current[symbol][7 * j +: 7]);
      end else begin : g_above
        assign thermometer[7 * symbol + j] = ({1'b0, fs_code} < current[symbol][7 * j +: 7]);
      end
    end
    assign marked[symbol] = current[symbol][49];
  end

  logic        feeding = 1'b0;        // set by the bench
  logic        load = 1'b0;           // a rising edge loads load_bank from line_limits.hex
  logic        load_bank = 1'b0;
  logic        bank = 1'b0;           // bank being fed
  logic [31:0] words = '0;            // words fed
  logic [31:0] alarm_words = '1;      // alarm pulses when words reaches it
  logic        alarm = 1'b0;
  logic        poll = 1'b0;           // toggles every PollWords words
  logic [31:0] bubbled = '0;
  logic [111:0] next;
  int           base;

  always @(posedge load) begin
    $readmemh("line_limits.hex", limits, load_bank * ChunkSymbols, load_bank * ChunkSymbols + ChunkSymbols - 1);
  end

  always @(posedge frame) begin
    if (feeding) begin
      base = (words % (2 * ChunkWords)) * 16;
      for (int symbol = 0; symbol < 16; symbol++) current[symbol] = limits[base + symbol];
      #1;
      next = thermometer;
      if (|marked) begin
        for (int symbol = 0; symbol < 16; symbol++) begin
          if (marked[symbol] && next[7 * symbol + 2] == next[7 * symbol + 3]
              && next[7 * symbol + 3] == next[7 * symbol + 4]) begin
            next[7 * symbol + 3] = ~next[7 * symbol + 3];
            bubbled = bubbled + 1;
          end
        end
      end
      word  = next;
      words = words + 1;
      bank  = (words / ChunkWords) % 2;
      alarm = (words == alarm_words);
      if (words % PollWords == 0) poll = ~poll;
    end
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
