import subprocess

import numpy as np
import pytest

from vibrad import spice
from vibrad.equaliser import bubble_correct, decide

RTL = spice.ROOT / "rtl"
SYMBOLS = 16

BENCH = """module decisions_tb;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic signed [2:0] tap1, tap2;
  logic [6:0][15:0] raw, therm, therm_out;
  logic [15:0] decisions;
  logic [1:0] previous;
  logic [111:0] words [0:WORDS-1];
  integer t1, t2;

  vibrad_decoder u_decoder (.clk(clk), .rst_n(rst_n), .raw(raw), .therm(therm));
  vibrad_dfe u_dfe (.clk(clk), .rst_n(rst_n), .enable(1'b1), .tap1(tap1), .tap2(tap2), .therm(therm),
                    .decisions(decisions), .therm_out(therm_out), .previous(previous));

  initial begin
    $readmemb("codes.mem", words);
    if (!$value$plusargs("tap1=%d", t1) || !$value$plusargs("tap2=%d", t2)) $fatal(1, "no taps");
    tap1 = t1[2:0];
    tap2 = t2[2:0];
    raw = '0;
    #1 rst_n = 1'b0;
    #4 rst_n = 1'b1;
    // the decoder registers word w on edge w and the DFE decides it on edge w + 1
    for (int w = 0; w <= WORDS; w++) begin
      raw = w < WORDS ? words[w] : '0;
      #5 clk = 1'b1;
      #1 if (w > 0) $display("word %b", decisions);
      #4 clk = 1'b0;
    end
    $finish;
  end
endmodule
"""


# CODES

def bubbled_codes(words, seed=3):
    """Clean thermometer codes, codes with one bit flipped, and random 7-bit patterns."""
    rng = np.random.default_rng(seed)
    count = words * SYMBOLS
    levels = rng.integers(0, 8, count)
    codes = (np.arange(7)[None, :] < levels[:, None]).astype(int)
    kind = rng.integers(0, 3, count)
    flips = rng.integers(0, 7, count)
    codes[kind == 1, flips[kind == 1]] ^= 1
    codes[kind == 2] = rng.integers(0, 2, (np.count_nonzero(kind == 2), 7))
    # the first symbol sits between thresholds 2 and 3, so it shows the history after reset
    codes[0] = [1, 1, 1, 0, 0, 0, 0]
    return codes


def memory_lines(codes):
    """One 112-bit word a line, threshold 6 first and symbol 15 first within each threshold."""
    lines = []
    for word in codes.reshape(-1, SYMBOLS, 7):
        lines.append("".join(str(word[n, j]) for j in range(6, -1, -1) for n in range(SYMBOLS - 1, -1, -1)))
    return "\n".join(lines) + "\n"


def rtl_decisions(folder, codes, taps):
    words = len(codes) // SYMBOLS
    (folder / "codes.mem").write_text(memory_lines(codes))
    (folder / "decisions_tb.sv").write_text(BENCH.replace("WORDS", str(words)))
    subprocess.run(["iverilog", "-g2012", "-o", "decisions.vvp", "decisions_tb.sv",
                    str(RTL / "vibrad_decoder.sv"), str(RTL / "vibrad_dfe.sv")],
                   cwd=folder, check=True, capture_output=True, text=True)
    found = {}
    for tap1, tap2 in taps:
        run = subprocess.run(["vvp", "-n", "decisions.vvp", f"+tap1={tap1}", f"+tap2={tap2}"],
                             cwd=folder, check=True, capture_output=True, text=True)
        lines = [line.split()[1] for line in run.stdout.splitlines() if line.startswith("word ")]
        assert len(lines) == words, run.stdout
        found[tap1, tap2] = np.array([int(bit) for line in lines for bit in reversed(line)])
    return found


# TESTS

def test_bubble_correction_known_codes():
    codes = [[1, 1, 0, 1, 0, 0, 0],      # bubble below threshold 3
             [0, 1, 0, 0, 0, 0, 0],      # lone bit at threshold 1, under the set pad
             [1, 0, 0, 0, 0, 0, 1],      # lone bit at the top
             [1, 1, 1, 1, 0, 0, 0]]
    assert bubble_correct(codes).astype(int).tolist() == [[1, 1, 1, 0, 0, 0, 0],
                                                          [1, 0, 0, 0, 0, 0, 0],
                                                          [1, 0, 0, 0, 0, 0, 0],
                                                          [1, 1, 1, 1, 0, 0, 0]]


@pytest.mark.parametrize("codes", [np.ones((3, 6)), np.full((2, 7), 2), np.ones(7)])
def test_bubble_correction_refuses_garbled_codes(codes):
    with pytest.raises(ValueError):
        bubble_correct(codes)


def test_python_decisions_match_the_rtl_on_bubbled_codes(tmp_path):
    codes = bubbled_codes(words=24)
    taps = [(1, 0), (0, 0), (-1, 1), (2, -1), (0, 3), (-3, 0)]
    found = rtl_decisions(tmp_path, codes, taps)
    missed = 0
    for (tap1, tap2), rtl in found.items():
        assert np.array_equal(decide(codes, tap1, tap2), rtl), (tap1, tap2)

        # without the majority vote the same codes give other decisions, so the codes test it
        naive = []
        for bits in codes:
            s1 = 2 * naive[-1] - 1 if naive else -1
            s2 = 2 * naive[-2] - 1 if len(naive) > 1 else -1
            naive.append(bits[3 + tap1 * s1 + tap2 * s2])
        missed += np.count_nonzero(np.array(naive) != rtl)
    assert missed > 20
