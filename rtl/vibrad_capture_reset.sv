// Reset release of the four capture domains from one synchroniser on cap[0].
module vibrad_capture_reset (
  input  logic [3:0] cap,
  input  logic       rst_n,
  output logic [3:0] cap_rst_n
);

  logic [1:0] sync_q;       // cap[0], newest in bit 0
  logic       relay2_q;     // cap[2], towards cap[1]
  logic       release1_q, release2_q, release3_q;

  // SYNCHRONISER
  // Only these two flops see rst_n released asynchronously. Nothing else reads the first
  // stage, so every domain follows the second stage's decision, which has had a whole
  // period of cap[0] to resolve.
  always_ff @(posedge cap[0] or negedge rst_n) begin
    if (!rst_n) sync_q <= 2'b00;
    else        sync_q <= {sync_q[0], 1'b1};
  end

  // RELAY
  // Edge r of cap[k] comes 125k ps after edge r of cap[0]. cap[2] and cap[3] take the
  // second stage 250 and 375 ps later and leave reset on the same edge number as cap[0].
  // cap[1] is only 125 ps behind cap[0], so it takes the second stage through a flop on
  // cap[2] (250 ps, then 375 ps) and leaves reset one edge after the others. Its divider
  // starts one count on to match.
  always_ff @(posedge cap[2] or negedge rst_n) begin
    if (!rst_n) begin
      relay2_q   <= 1'b0;
      release2_q <= 1'b0;
    end else begin
      relay2_q   <= sync_q[1];
      release2_q <= sync_q[1];
    end
  end

  always_ff @(posedge cap[3] or negedge rst_n) begin
    if (!rst_n) release3_q <= 1'b0;
    else        release3_q <= sync_q[1];
  end

  always_ff @(posedge cap[1] or negedge rst_n) begin
    if (!rst_n) release1_q <= 1'b0;
    else        release1_q <= relay2_q;
  end

  assign cap_rst_n = {release3_q, release2_q, release1_q, sync_q[1]};

endmodule
