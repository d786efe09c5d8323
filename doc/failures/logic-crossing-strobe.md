# Logic: load strobe from cap[0] into cap[1] with 125 ps

The hand-over from the capture domains to the word clock loaded each phase's hold register on a strobe that its own `cap[k]` flop registered from the word divider on `cap[0]`. The divider's bit 1 was also the root of `word_clk`. For `cap[1]` that left one capture-clock offset, 125 ps, for a clock-to-Q, the compare and the setup. In the ASAP7 slow RVT library these add up to 114 to 148 ps (120 to 155 ps with the 5 % derate), before any skew between two separately built clock trees (design review L13). The simulation passed, because Icarus has no delays.

We removed every per-word path between capture domains. Each capture domain now divides its own clock and registers its own load strobe, so the strobe paths have the full 500 ps. The four dividers are aligned once, at reset: a two-flop synchroniser on `cap[0]` takes `rst_n`, and its output reaches `cap[2]` and `cap[3]` 250 and 375 ps later, while `cap[1]` takes the synchroniser's first stage through `cap[3]` (375 ps, then 250 ps). Every domain thus leaves reset on the same edge number, and every divider starts from 3, so domain k still loads 125k ps after domain 0 and the first load holds four samples taken out of reset. `word_clk` comes from a flop of its own on `cap[0]` that feeds only the clock tree.

No path between two capture domains is now shorter than 250 ps. The logic bench's `reset_release` case releases reset at eight instants spread over a word and finds the output symbols to be the sent ones in order, on a sub-ADC 0 symbol, after the same number of words every time.

The relay to `cap[1]` was changed later so that it reads only the synchroniser's second stage (failure note "Logic: cap[1] released from the synchroniser's first stage").
