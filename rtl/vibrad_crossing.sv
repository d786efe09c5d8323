// Hand-over of one sub-ADC's four samples from cap[k] to the word clock.
module vibrad_crossing #(
  parameter logic [1:0] LoadPhase = 2'd3
) (
  input  logic            cap_clk,        // cap[k]
  input  logic            cap_rst_n,
  input  logic [1:0]      word_phase,     // divider count, cap[0] domain
  input  logic [6:0][3:0] samples,
  input  logic            word_clk,
  input  logic            word_rst_n,
  output logic [6:0][3:0] word_samples
);

  logic            load_q;
  logic [6:0][3:0] hold_q;

  // LOAD STROBE
  // For k > 0 the divider count crosses from cap[0] with only k x 125 ps of setup time, and
  // must be timed on the launching edge's own cycle (cap[1] has the tightest path).
  always_ff @(posedge cap_clk or negedge cap_rst_n) begin
    if (!cap_rst_n) load_q <= 1'b0;
    else            load_q <= (word_phase == LoadPhase);
  end

  // HOLD REGISTER
  always_ff @(posedge cap_clk or negedge cap_rst_n) begin
    if (!cap_rst_n)  hold_q <= '0;
    else if (load_q) hold_q <= samples;
  end

  // WORD CLOCK SIDE
  // The hold registers load 0, 125, 250 and 375 ps after one cap[0] edge and keep their
  // value for 2 ns. word_clk rises 1 ns after that cap[0] edge and the next loads come 1 ns
  // after word_clk, so every path here has about 600 ps of setup and 1 ns of hold slack and
  // needs no synchroniser. Static timing needs a multicycle exception on these paths, since
  // by default it pairs each word_clk edge with the cap[k] edge just before it.
  always_ff @(posedge word_clk or negedge word_rst_n) begin
    if (!word_rst_n) word_samples <= '0;
    else             word_samples <= hold_q;
  end

endmodule
