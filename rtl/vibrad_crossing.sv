// Hand-over of one sub-ADC's four samples from its capture clock to the word clock.
module vibrad_crossing #(
  parameter logic [1:0] ResetCount = 2'd3
) (
  input  logic            cap_clk,        // cap[k]
  input  logic            cap_rst_n,
  input  logic [6:0][3:0] samples,
  input  logic            word_clk,
  input  logic            word_rst_n,
  output logic [6:0][3:0] word_samples
);

  logic [1:0]      count_q;
  logic            load_q;
  logic [6:0][3:0] hold_q;

  // DIVIDER AND LOAD STROBE
  // Each capture domain divides its own clock. Its ResetCount matches the edge on which it
  // leaves reset (vibrad_capture_reset), so domain k loads 125k ps after domain 0, and no
  // path crosses between the capture domains here.
  always_ff @(posedge cap_clk or negedge cap_rst_n) begin
    if (!cap_rst_n) begin
      count_q <= ResetCount;
      load_q  <= 1'b0;
    end else begin
      count_q <= count_q + 2'd1;
      load_q  <= (count_q == 2'd2);
    end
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
