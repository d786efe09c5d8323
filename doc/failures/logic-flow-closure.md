# Logic: the ORFS flow's first runs

The first runs of the logic through the stock ORFS flow on asap7 stopped in clock tree synthesis or missed setup by more than a nanosecond. Four changes brought it to a routed design that meets timing at both corners.

## The tree builder crashed on the word clock

Synthesis maps every flop with an asynchronous reset to `DFFASRHQNx1`, whose only output is QN, so the `word_clk` flop came out with an inverter behind it. We put the generated clock on that inverter, since a clock generated at the flop's own output crashes the tree builder. The flow's `repair_clock_inverters`, which runs just before `clock_tree_synthesis`, clones a clock inverter next to its loads and removes the original. The generated clock was then left on a pin that no longer existed, and `clock_tree_synthesis` stopped with a segmentation fault in `checkFanoutPreamble`. The same database and SDC built the tree when `repair_clock_inverters` was left out.

The fix is in `vibrad_word_clock`. The flop's output now passes through an AND gate with the domain's reset (a NOR2 after mapping), and the SDC creates `word_clk` on the output of the gate that drives the `word_clk` net. The flop is already low in reset, so the gate changes no edge, and the RTL stays clean under Verilator's `-Wall` lint.

## An output buffer took the word clock's sinks

The flow's `buffer_ports` put a buffer between that gate and the `word_clk` port, and the buffer's output net kept every `word_clk` flop. The tree builder found a buffer already on the clock net and skipped the clock (CTS-0105), so one buffer drove about 1000 clock pins and setup failed by 3.4 ns. The configuration sets `DONT_BUFFER_PORTS = 1`, and the tree builder now finds the clock with its 1009 sinks.

## The tap search and the DFE chain missed setup

With RVT cells and the platform's full-adder map, the path from the tracker's cluster registers through the tap search's cost to `best_*` in `vibrad_tap_select` took 3.2 ns at the slow corner before placement, against the 2 ns word period (WNS -1.24 ns). The adder map turns every addition into a ripple chain of `FAx1` cells, which ABC cannot restructure. Setting `ADDER_MAP_FILE` empty lets ABC map the adders as logic. The synthesised netlist then missed by 343 ps instead of 1318 ps on the same path, for 14 % more cell area.

After placement the tap search still missed by 193 ps and the DFE's 16-stage decision chain (`vibrad_dfe`, `decisions[15]`) by 187 ps. The repair after the tree got the worst path only to -176 ps in 210 iterations. The flow now uses LVT cells throughout (`ASAP7_USE_VT = LVT`), and the repair after the tree finds no setup violation. The price is leakage, which the power figure includes.

In the run of commit f5a0648 the routed design met setup and hold at both corners with 0 route violations (slack of 17 ps or more, see the logic document's section Layout flow). Detailed routing took about 20 of the bench's 37 minutes on 3 cores.
