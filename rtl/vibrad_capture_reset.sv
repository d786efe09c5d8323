// Reset release of the four capture domains on one edge number of their own clocks.
module vibrad_capture_reset (
  input  logic [3:0] cap,
  input  logic       rst_n,
  output logic [3:0] cap_rst_n
);

  logic [1:0] sync_q;       // cap[0], newest in bit 0
  logic       early3_q;     // cap[3], one edge ahead of cap_rst_n[3]
  logic       release1_q, release2_q, release3_q;

  // SYNCHRONISER
  // Only these two flops see rst_n released asynchronously. Every other flop here takes a
  // flop on another capture clock 250 or 375 ps before its own edge.
  always_ff @(posedge cap[0] or negedge rst_n) begin
    if (!rst_n) sync_q <= 2'b00;
    else        sync_q <= {sync_q[0], 1'b1};
  end

  // RELAY
  // Edge r of cap[k] comes 125k ps after edge r of cap[0]. cap[2] and cap[3] take the
  // release 250 and 375 ps after cap[0] and so leave reset on the same edge number. cap[1]
  // is only 125 ps behind cap[0], so it takes the first stage through cap[3] instead
  // (375 ps, then 250 ps) and leaves reset on that edge number too.
  always_ff @(posedge cap[3] or negedge rst_n) begin
    if (!rst_n) begin
      early3_q   <= 1'b0;
      release3_q <= 1'b0;
    end else begin
      early3_q   <= sync_q[0];
      release3_q <= sync_q[1];
    end
  end

  always_ff @(posedge cap[2] or negedge rst_n) begin
    if (!rst_n) release2_q <= 1'b0;
    else        release2_q <= sync_q[1];
  end

  always_ff @(posedge cap[1] or negedge rst_n) begin
    if (!rst_n) release1_q <= 1'b0;
    else        release1_q <= early3_q;
  end

  assign cap_rst_n = {release3_q, release2_q, release1_q, sync_q[1]};

endmodule
