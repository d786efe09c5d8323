# Logic: word logic too slow in Icarus

The first logic held each word as 16 codes of 7 bits and walked them in `always_comb` loops: the majority vote, the DFE's candidate bits, the FS loop's votes and the PRBS checker's prediction and error count. Icarus 13 rejects a select such as `therm[n][j]` with a loop variable in a packed array of two levels, so each loop copied a code into a local first. The logic then simulated at about 2 ms a word, and a logic bench case that tracks 10^5 words would have spent more than the bench's 2 minutes in the logic alone.

We turned the codes into seven threshold planes of 16 symbols, so that bubble correction, the DFE's candidates, the vote masks and the PRBS prediction became a few vector operations. Votes and errors are counted by a bit-field adder tree, and each stage of the DFE chain is its own net. On a smoke bench of 4000 words with a PRBS7 line model (our own, not kept), stimulus included, the loops took 11 to 14 s and the planes 7 to 9 s (three runs each on a loaded machine). On a second smoke bench of 4000 words with a random feed, the adder tree and the chain as nets took the run from 3.3 to 2.4 s (best of three). The synthesised logic did not grow (6373 generic cells in Yosys before, 6250 after).

With tracking measured afresh, the logic bench gained two drift cases of 10^5 words each, on top of the tracking case's 10^5 words, and the bench's own Python was then the larger cost. The harness woke on every word to read the FS code, build the word's thermometer bits with numpy and write them through cocotb, about 0.9 ms a word against 0.5 ms for the RTL alone in Icarus (a Verilog feed of random codes, 2 x 10^4 words, our own smoke run, not kept). The line model now writes, for each symbol, the FS code at which each threshold's bit changes, 1024 words at a time into one of two banks of `logic_tb`, and the testbench turns these into bits at the FS code of each frame with continuous assignments. Python wakes once a bank, on a code change and every 64 words for a register poll. In runs of the whole bench under `signoff sim` at tt on a loaded machine, `train_tt` went from 7.4 to 4.1 s of CPU and the tracking case from 143 to 98 s.
