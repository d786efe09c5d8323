# Receiver logic

`vibrad_rx_logic` takes the four sub-ADCs' thermometer codes and turns them into 16 decided symbols a word. Each sub-ADC is captured on its own clock `cap[k]` and demultiplexed 1:4 at 2 GHz. The four phase domains are retimed into a 500 MHz word clock, which the logic makes by dividing `cap[0]` by four in a flop of its own. On the word clock the codes are decoded with bubble correction and decided by a two-tap loop-unrolled DFE with whole-LSB taps. A data-filtered sign-sign LMS loop sets the ladder's FS code and, in tracking, measures the ISI afresh with the DFE on, a sequencer runs calibration, a PRBS checker counts errors and losses of sync, and an APB slave gives access to the registers.

## Ports

| Port | Dir | Width | Description |
|---|---|---|---|
| `cap` | in | 4 | capture clocks, 2 GHz, `cap[k]` lags `cap[0]` by k x 125 ps |
| `rst_n` | in | 1 | asynchronous reset, active low |
| `adc0` .. `adc3` | in | 7 each | thermometer code of sub-ADC k, bit j set when the input is above threshold (j - 3) LSB, valid on the rising edge of `cap[k]` |
| `word_clk` | out | 1 | `cap[0]` divided by four, 500 MHz, from its own flop through a gate with the reset, low during reset |
| `data` | out | 16 | decided symbols of one word, oldest in bit 0, 1 for a positive symbol |
| `fs_code` | out | 6 | ladder FS code |
| `locked` | out | 1 | sequencer in LOCKED |
| `fail` | out | 1 | sequencer in FAIL |
| `psel`, `penable`, `pwrite` | in | 1 each | APB control |
| `paddr` | in | 8 | APB byte address, word aligned |
| `pwdata` | in | 32 | APB write data |
| `prdata` | out | 32 | APB read data, 0 when no read is in progress |
| `pready` | out | 1 | always 1 (no wait states) |
| `pslverr` | out | 1 | asserted in the access phase of a transfer to an unmapped address or a write to a read-only register |

Symbol n of the line is sampled by sub-ADC n mod 4, so bit 4i + k of `data` comes from sub-ADC k. The APB slave and every output but `word_clk` are synchronous to `word_clk`. Every flop resets asynchronously, so no output is unknown while `rst_n` is low or after it. In simulation the reset acts on a falling edge of `rst_n`, and a change from x to 0 counts as one.

## Clocks and capture

Each sub-ADC's code is captured on the rising edge of its own `cap[k]` and shifted into a four-deep register, one per threshold, so that the last four samples of sub-ADC k are always at hand. Every capture domain also has a 2-bit divider of its own clock and a load strobe flop, and once a word the strobe copies the four samples into a hold register. No signal crosses between two capture domains while the logic runs.

The four dividers are aligned once, at reset, in `vibrad_capture_reset`:

- a two-flop synchroniser on `cap[0]` takes `rst_n`, and only these two flops see its release asynchronously,
- `cap[2]` and `cap[3]` take the synchroniser's second stage, 250 and 375 ps after `cap[0]`,
- `cap[1]`, only 125 ps behind `cap[0]`, takes the second stage through a flop on `cap[2]` (250 ps, then 375 ps).

Only the second stage reads the first, so every domain follows one decision that has had a whole period of `cap[0]` (500 ps) to resolve. Edge r of `cap[k]` comes 125k ps after edge r of `cap[0]`, so domains 0, 2 and 3 leave reset on the same edge number and domain 1 one edge later. The dividers of domains 0, 2 and 3 start from 3 and that of domain 1 from 0, which puts domain k's load 125k ps after domain 0's. The first load after reset therefore holds one reset sample of `cap[1]` beside its three samples taken out of reset. That load never reaches `data`, because the word domain's own reset synchroniser lets its flops act first on the third rising edge of `word_clk`, which takes the second load. The relay flops are also cleared by `rst_n` directly, but their data input is still 0 when it releases, so that release needs no synchroniser.

`word_clk` is a flop of its own on `cap[0]`, next to a 2-bit counter that starts with the dividers and feeds nothing else. It rises with the counter's step to 2. The flop's output passes through an AND gate with the domain's reset, which carries the layout's generated clock (see Timing) and changes no edge, as the flop is already low in reset. The four hold registers load 0, 125, 250 and 375 ps after one `cap[0]` edge and keep their value for 2 ns. `word_clk` rises 1 ns after that edge, and the next loads come 1 ns after `word_clk`, so the hold registers go straight into `word_clk` flops with about 600 ps of setup and 1 ns of hold slack. This crossing is written once, in `vibrad_crossing`.

Sample i of sub-ADC k becomes symbol 4i + k of the word. A word's last symbol is captured on a `cap[3]` edge, and the word's decisions appear on `data` 5.125 ns later, at the third rising edge of `word_clk` after that capture. After reset is released, `data` reads zero for the first four falling edges of `word_clk` and then carries the received symbols in order (logic bench, `reset_release`).

## Decoding and DFE

On the word clock the codes are held as seven threshold planes of 16 symbols. Each thermometer bit is replaced by the majority of itself and its two neighbours, with a set bit assumed below threshold 0 and a clear bit above threshold 6, so a single bubble is removed.

The DFE takes the thermometer bit at threshold index 3 + tap1 d[n-1] + tap2 d[n-2] (d = +1 or -1) as the decision for symbol n. The four possible indices are worked out once a word from the taps, every symbol's four candidate decisions are read in parallel, and a chain of 16 multiplexers picks one by the two decisions before it. The first two symbols of a word take their history from the end of the previous word. With the DFE off every decision is bit 3 (threshold 0). The taps come from the tap choice below, which keeps |tap1| + |tap2| <= 3, so the index stays within 0 to 6.

## FS loop

The ladder's LSB is (fs_code + 1) u, with u = 1.5625 mV nominal. The LSB at the ADC input, the held T/H voltage, is (fs_code + 1) u / k, with k the preamp's coupling ratio (note Slice interfaces, the preamp row). The levels in u below are at the ladder, and a level at the ADC input is that over k. The loop moves the code so that one cluster of the received signal sits on one threshold.

Cluster x is the set of symbols whose history, relative to the symbol itself, is (d[n] d[n-1], d[n] d[n-2]) = (+1, +1), (+1, -1), (-1, +1) and (-1, -1) for x = 0 to 3. Its level, the magnitude of y, is h0 + h1 d[n] d[n-1] + h2 d[n] d[n-2]. Only symbols in the tracked cluster vote, so every vote sees the same level and the loop has no dead zone:

- a symbol with d[n] = +1 reads the bit at threshold +L LSB, and a set bit votes for a higher code,
- a symbol with d[n] = -1 reads the mirrored bit at -L LSB, and a clear bit votes for a higher code,
- every other vote is for a lower code.

Votes are summed into an integrator, and the code steps by one when the sum reaches `IntegratorLimit` in either direction. The integrator then clears, and votes are ignored for `LadderSettleWords` words while the ladder settles and the new code reaches the decisions. The loop counts as settled after `SettleReversals` changes of step direction. A step past `CodeMin` or `CodeMax` is dropped.

### Acquisition

With the DFE off, ACQUIRE first checks for a signal at START_CODE. It then runs the loop on clusters 0 to 3 in turn, each on the top threshold (L = 3), starting from START_CODE and then from the code where the previous cluster ended. Once a cluster has settled, its code is averaged over 2^`AverageWordsLog2` words and kept in quarter codes in CLUSTERS. Each cluster must lie below 3 LSB at `CodeMax` (300 mV nominal at the ladder), or acquisition ends at the code limit. A cluster pinned on 3 LSB at code c has the level C = 3 (c + 1) u, so

- h0 = (C0 + C1 + C2 + C3) / 4,
- h1 = (C0 + C1 - C2 - C3) / 4,
- h2 = (C0 - C1 + C2 - C3) / 4.

The tap choice then tries every cluster x, level L from 3 down to 1 and tap pair with |tap1| + |tap2| <= 3. A candidate's LSB is Cx / L, and its code, rounded, must lie within `CodeMin` and `CodeMax`. The candidate with the least rounding |h1 - tap1 LSB| + |h2 - tap2 LSB| is kept, and a tie keeps the earlier one in the order of the search (level 3 first, then cluster 0 first, then taps from -3 up). The search takes 588 words. Its cluster, level and taps are reported in TAPS, and its code is loaded into the loop.

### Tracking

From TRACK on, the DFE is on and the loop keeps the chosen cluster on its own level L. The loop's target does not depend on the taps, so a change of taps cannot move the code. Once the sequencer reaches LOCKED, tracking measures the ISI afresh in rounds, with the DFE on and every word decided (data-filtered cluster tracking):

1. The loop holds the tracked cluster on L. When it has settled and averaged its code, the cluster's level L (c + 1) u is stored.
2. Each other cluster in turn is pinned by the same loop. The tap search is run for that cluster alone, at levels 3 down to 1 with the taps in use, and picks the level whose LSB leaves those taps the least rounding. A level is allowed only while that rounding stays within h0 / 2^`GuardLog2` and its code lies strictly within `CodeMin` and `CodeMax`. The loop pins the cluster there, averages its code and stores its level.
3. The loop returns to the tracked cluster while the search of acquisition runs on the new clusters (588 words), with one difference: a candidate's code must lie strictly within `CodeMin` and `CodeMax`. Its best cluster, level and taps are taken only when their rounding is at least `RechooseMarginSteps` DAC steps below that of the setting in use, both judged on the new h1 and h2.
4. A change is made in two guarded steps. The loop moves to the new cluster and level with the old taps, and the new taps are loaded once it has settled. If the old taps at the new LSB fail the guard, the new taps are loaded first and the loop then moves. If both orders fail, the setting stays.
5. The loop stays on the tracked cluster for ROUND_SPACING words. It is then restarted, so that the next round starts from a fresh average of the tracked cluster.

A new home at a code limit is never chosen, because the next drift step would hold the loop there until the sequencer fails on LIMIT_TIMEOUT. The guards of step 4 judge only the intermediate setting of a change, so the rule sits in the search (failure note Logic: a re-choice at the top code). The loop can still touch a limit code in its dither while it measures a cluster that sits just inside it.

A cluster with no allowed level is skipped. The four clusters satisfy C0 + C3 = C1 + C2, so one skipped cluster is worked out from the other three, and a round with two skipped clusters ends without a search.

While the loop pins a cluster at an LSB l, the DFE compares the symbols of history (d[n-1], d[n-2]) with (tap1 d[n-1] + tap2 d[n-2]) l. Every cluster then lies at least h0 - |h1 - tap1 l| - |h2 - tap2 l| from its threshold, and the guard keeps that at 3 h0 / 4 or more with the default `GuardLog2` of 2. The rounding is convex in l, so while the code walks between two allowed codes it stays within the larger of their two roundings.

The slice carries data at every setting that a round visits, so the guard sets how much of the margin tracking may spend. A guard of h0 / 2 also admits, on the committed ff_hot case, cluster 1 on level 2 at code 33 with the trained taps 1 and 0, a rounding of 45.1 mV that leaves an estimated 9.8 mV of the 49.3 mV at home. With h0 / 4 every cluster keeps an allowed level on each of the five corners' cases, because the least rounding that each cluster needs with the trained taps stays within it:

| Case | Largest rounding needed (mV) | h0 / 4 (mV) |
|---|---|---|
| tt | 33.2 | 36.4 |
| ss_cold | 39.9 | 43.8 |
| ss_hot | 24.4 | 34.2 |
| ff_cold | 10.5 | 37.2 |
| ff_hot | 23.3 | 27.4 |

The model bench takes its margin over every one of these settings (Peak-distortion model, section Track margin).

ROUND_SPACING sets how long the slice stays home between rounds, against how quickly tracking follows a drift. With its reset value of 16384 words (33 us) the logic bench (commit c72c218) found the loop home in 84.8 % of its polls in LOCKED on the `synthetic_dr2` pulse, where a round takes about 2900 words, and in 80.0 % and 65.5 % of them over the ff and ss drift cases, whose rounds take about 4000 and 7000 words (worked out from the share and the count of rounds). The specification's drift ramp of 2x10^6 UI (125,000 words) sees about six rounds at this spacing.

We did not measure with the DFE off at threshold 0. That would give up the DFE's margin for the whole of each measurement, and it works only where the channel leaves the eye at threshold 0 open, whereas the data-filtered rounds keep the DFE's decisions and lose only the excursion's rounding, which the guard bounds. The acquisition search and the tracking search are one module (`vibrad_tap_select`) driven by `vibrad_tracker`, so a re-choice finds what a fresh training would find on the same clusters, unless that setting lies at a code limit.

STATUS.measuring is set while the loop is away from the tracked cluster or not yet settled on it.

## PRBS checker

The checker follows the decisions, inverted when CONTROL.invert is set. Out of lock it predicts every bit from the bits received before it, so it locks after `SyncWords` consecutive words with no mismatch. A word of all zeros never counts towards lock, because it fits either polynomial. In lock the prediction runs on from its own state, so each bit error counts once, and a word with `LossErrors` or more errors drops the lock.

ERROR_COUNT and BIT_COUNT count only in LOCKED and only while the checker is in sync. When sync is lost they stop, and without a further record a link that had dropped sync would read as clean between two reads. A swap of polarity does this. Each self check sums three bits of the sequence, with either polynomial, so every inverted bit fails it and the checker never regains sync. The checker therefore keeps two more records:

- STATUS.sync_lost is set when the checker drops out of sync in LOCKED, and stays set,
- SYNC_LOSSES counts those drops and saturates at 65535.

A drop outside LOCKED, for example while CHECK waits for lock, is not recorded. The flag, the count of losses and both counts clear in RESET and on CONTROL.clear_counts. A clean link thus reads no error with STATUS.sync_lost clear, and a link that reads no error with the flag set went unchecked for part of the time since it was last cleared.

## Sequencer

Every state returns to RESET when CONTROL.enable is 0 or restart is written. Time-outs are counted in words from the entry into a state or step.

| Code | State | Action | Leaves for |
|---|---|---|---|
| 0 | RESET | FS code follows START_CODE, DFE off, loops idle, counts cleared | SETTLE when enable is 1 |
| 1 | SETTLE | waits SETTLE_WORDS for the module's coupling capacitors | ACQUIRE |
| 2 | ACQUIRE | signal check, then the four clusters in turn with the DFE off, then the choice of cluster, level and taps | TRACK, or FAIL |
| 3 | TRACK | DFE on, FS loop on the chosen cluster until it settles | CHECK, or FAIL |
| 4 | CHECK | waits for the PRBS checker's lock | LOCKED, or FAIL |
| 5 | LOCKED | tracks, measures the clusters in rounds, re-chooses the setting and counts errors | FAIL at a code limit |
| 6 | FAIL | loops frozen, cause held in FAIL_CAUSE | RESET on restart or when enable is 0 |

| Cause | Name | Raised when |
|---|---|---|
| 0 | none | |
| 1 | no signal | ACQUIRE has not seen both a symbol above +1 LSB and one below -1 LSB at START_CODE within SIGNAL_TIMEOUT |
| 2 | DAC at a limit | the FS code stays at `CodeMin` or `CodeMax` for LIMIT_TIMEOUT words in ACQUIRE, TRACK, CHECK or LOCKED |
| 3 | acquisition time-out | one cluster in ACQUIRE does not settle and average within ACQUIRE_TIMEOUT, or the loop in TRACK does not settle within it |
| 4 | no PRBS lock | the checker does not lock within LOCK_TIMEOUT in CHECK |

## Registers

Registers are 32 bits wide and sit on `word_clk`. Unused bits read 0, and writes to read-only fields are ignored. Time-outs count words.

| Address | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0x00 | CONTROL | RW | 0x1 | [0] enable, [1] prbs31, [2] invert, [3] restart, [4] clear_counts |
| 0x04 | STATUS | RO | 0x0 | [2:0] state, [4] locked, [5] fail, [6] dfe_on, [7] prbs_sync, [8] measuring, [9] sync_lost (sticky) |
| 0x08 | FAIL_CAUSE | RO | 0x0 | [2:0] cause |
| 0x0C | FS_CODE | RO | StartCode | [5:0] fs_code, [13:8] code at which the cluster, level and taps were last chosen |
| 0x10 | TAPS | RO | 0x300 | [2:0] tap1, [6:4] tap2 (two's complement, LSB), [9:8] level (LSB), [13:12] tracked cluster |
| 0x14 | CLUSTERS | RO | 0x0 | [8x+7:8x] settled code of cluster x in quarter codes, from acquisition |
| 0x18 | ERROR_COUNT | RO | 0x0 | [31:0] bit errors counted in LOCKED, saturating |
| 0x1C | BIT_COUNT | RO | 0x0 | [31:0] bits compared in LOCKED, saturating |
| 0x20 | SETTLE_WORDS | RW | SettleWords | [31:0] |
| 0x24 | SIGNAL_TIMEOUT | RW | SignalTimeoutWords | [31:0] |
| 0x28 | ACQUIRE_TIMEOUT | RW | AcquireTimeoutWords | [31:0] |
| 0x2C | LIMIT_TIMEOUT | RW | LimitTimeoutWords | [31:0] |
| 0x30 | LOCK_TIMEOUT | RW | LockTimeoutWords | [31:0] |
| 0x34 | START_CODE | RW | StartCode | [5:0] |
| 0x38 | ISI | RO | 0x0 | [15:0] h1, [31:16] h2, in 1/16 DAC step, two's complement, from the last clusters stored |
| 0x3C | ROUNDS | RO | 0x0 | [15:0] measurement rounds completed, [31:16] re-choices made, both saturating, cleared in RESET |
| 0x40 | ROUND_SPACING | RW | RoundSpacingWords | [31:0] words at home between two measurement rounds |
| 0x44 | SYNC_LOSSES | RO | 0x0 | [15:0] losses of PRBS sync in LOCKED, saturating |

CONTROL fields:

- enable holds the sequencer in RESET while it is 0.
- prbs31 selects PRBS31 (x^31 + x^28 + 1) for the checker, and 0 selects PRBS7 (x^7 + x^6 + 1).
- invert inverts the data into the checker.
- restart and clear_counts act when 1 is written and read as 0. restart sends the sequencer back to RESET. clear_counts clears ERROR_COUNT, BIT_COUNT, SYNC_LOSSES and STATUS.sync_lost.

## Parameters

| Parameter | Default | Description |
|---|---|---|
| `SettleWords` | 25000 | reset value of SETTLE_WORDS (50 us) |
| `SignalTimeoutWords` | 4096 | reset value of SIGNAL_TIMEOUT |
| `AcquireTimeoutWords` | 65536 | reset value of ACQUIRE_TIMEOUT |
| `LimitTimeoutWords` | 4096 | reset value of LIMIT_TIMEOUT |
| `LockTimeoutWords` | 4096 | reset value of LOCK_TIMEOUT |
| `StartCode` | 31 | reset value of START_CODE |
| `CodeMin`, `CodeMax` | 0, 63 | range of the FS code |
| `IntegratorLimit` | 64 | net votes that step the FS code by one |
| `LadderSettleWords` | 8 | words after a step whose votes are ignored, for the ladder and the pipeline |
| `SettleReversals` | 4 | direction reversals of the FS code that mark a settled loop |
| `AverageWordsLog2` | 8 | a settled code is averaged over 2^8 words, at least 3 |
| `GuardLog2` | 2 | a measurement or a change in tracking keeps its rounding within h0 / 2^GuardLog2 |
| `RoundSpacingWords` | 16384 | reset value of ROUND_SPACING |
| `RechooseMarginSteps` | 1 | rounding gain, in DAC steps, that a re-choice in tracking must bring |
| `SyncWords` | 4 | consecutive clean words that lock the PRBS checker |
| `LossErrors` | 4 | errors in one word that drop the checker's lock |

## Timing

The SDC relates these clocks, and none of them is asynchronous to another:

- `cap[0]` to `cap[3]`, four clocks of 500 ps from one source, `cap[k]` lagging `cap[0]` by k x 125 ps, in one clock group.
- `word_clk`, a clock generated from `cap[0]` divided by four at the gate behind the `word_clk` flop in `vibrad_word_clock`.

The logic relies on these relations:

- The only paths between capture domains are the reset relay flops in `vibrad_capture_reset`, from `cap[0]` to `cap[2]` (250 ps), `cap[0]` to `cap[3]` (375 ps) and `cap[2]` to `cap[1]` (375 ps). Default timing of the related clocks checks them, with no exception.
- The sub-ADC inputs have an input delay on their own `cap[k]` of 275 ps (max) and 125 ps (min), and the capture clock tree's latency must stay under 120 ps.
- The hold registers change only on their load edge, which comes 1000 - 125k ps before the `word_clk` edge that captures them, and the next load comes 1000 + 125k ps after that edge. These paths need a multicycle exception, because by default static timing pairs each `word_clk` edge with the `cap[k]` edge just before it (500 - 125k ps of setup, and a hold check against the `cap[0]` edge that also launches `word_clk`).
- `rst_n` is asynchronous. Its release is timed only at the `cap[0]` synchroniser and at the `word_clk` synchroniser, and the relay flops' clear can be a false path.

## Layout flow

The logic is placed and routed on ASAP7 by the stock ORFS flow, with the design's configuration and SDC in `flow/`. `benches/flow.py` (bench `flow`, `make flow`) runs the flow from the RTL into its bench folder. It then times the routed design in one OpenROAD session for each library corner, with that corner's Liberty alone, the parasitics that the flow extracted and the SDC as the flow wrote it, derate included. `make layout-plot` draws the routed GDS of a flow run (`FLOW_RUN`, by default the last `make flow`) into doc/plots/logic_layout.png, labelled with the run's commit.

### Constraints

The SDC is in ps and fF:

- `cap0` to `cap3` with a period of 500 ps, `cap[k]` rising at 125k ps.
- `word_clk`, generated from `cap[0]` divided by four on the output of the gate that drives the `word_clk` net.
- `adc<k>` delayed 275 ps (max) and 125 ps (min) after their own `cap<k>`.
- The APB inputs and every output on `word_clk`, with 500 ps outside (a quarter of the word period) and 0 ps for hold. `prdata` is decoded from `paddr` in the same cycle, so these leave it half the period.
- From each `cap[k]` to `word_clk`, a multicycle of 2 for setup and 3 for hold on the launching clock. The hold registers then see 1000 - 125k ps of setup and 1000 + 125k ps of hold, as described above.
- `rst_n` reaches every pin within 500 ps, and has no hold check.
- A derate of 5 % on cells and nets, early and late.
- Inputs driven by `BUFx2`, and 2 fF on every output.

OpenSTA also traces `word_clk` from `cap[0]` through the gate's reset input, which comes from the `cap[0]` synchroniser, and takes the worse of the two paths in every check. That path never carries an edge, so it only adds pessimism (tens of ps).

### Flow settings

| Setting | Value | Reason |
|---|---|---|
| Synthesis | `SYNTH_HDL_FRONTEND = slang`, `CORNER = WC` (SS, 0.63 V, 100 C) | |
| Repair corners | `CORNERS = slow fast`, SS and FF Liberty | the stock flow repairs one corner otherwise |
| Cells | LVT (`ASAP7_USE_VT = LVT`) | with RVT the tap search and the DFE chain missed setup by 180 ps |
| Adders | `ADDER_MAP_FILE` empty, so ABC maps them | the full-adder cells made ripple chains |
| Port buffers | none (`DONT_BUFFER_PORTS = 1`) | an output buffer on `word_clk` took the clock's sinks |
| Utilisation | 40 %, placement density 0.60 | |
| Repair margins | 20 ps for setup and for hold | |
| `NUM_CORES` | 3 | a share of the 8 CI cores, beside the ngspice runs |

The failure note Logic: the ORFS flow's first runs gives the cause of each change from the stock settings. The flow's own `make lvs` fails as installed, and nothing uses it. Neither the flow's DRC nor LVS was run, so the route violations are the detailed router's own count.

### Results

The figures are from the flow bench of the clean-clone CI run on commit 785d548, with `NUM_CORES = 3` beside the rest of the sign-off on 8 cores, and the layout plot is drawn from the same run (`make layout-plot FLOW_RUN=` its folder). Detailed routing took about 40 of its 67 minutes there. Each corner was timed with its own Liberty alone, so the STA-1111 warnings of the flow's two-corner sessions (the FF and SS libraries split some XOR and half-adder arcs differently) do not touch them.

| Figure | slow (SS, 0.63 V, 100 C) | fast (FF, 0.77 V, 25 C) |
|---|---|---|
| Worst setup slack | 0.0790 ns | 0.1687 ns |
| Worst hold slack | 0.0410 ns | 0.0198 ns |
| Latest `cap[k]` edge at a register | 60.5 ps | 35.6 ps |

| Figure | Value |
|---|---|
| Detailed-route violations | 0 |
| Cells, without fill, decap and tap cells | 12,734 |
| Cell area | 1590.6 µm² |
| Power at the fast corner, sub-ADC inputs toggling on half the capture edges, APB and reset idle | 2.92 mW |
| CPU time of the flow and the timing sessions | 6258 s |
| Wall time | 4004 s |

The first run of the flow, on commit f5a0648 before the tracker's spacing register and the checker's loss count, gave 0.0832, 0.0381, 0.1672 and 0.0171 ns, 12,150 cells and 1526.7 µm² in 37 minutes on a lighter machine. With the re-choice's search held strictly inside the code limits (commit 877d5c9, the flow bench alone with `NUM_CORES = 3`), the setup and hold slacks are 0.0883 and 0.0392 ns at slow and 0.1689 and 0.0193 ns at fast, with 0 route violations, 12,612 cells and 1586 µm² in 24.5 minutes of wall time.

## Checks

`make lint` runs Verilator's lint with `-Wall` on every file in `rtl/`, then reads, synthesises and checks the design in Yosys (`read_slang`, `synth`, `check -assert`). It fails when either tool reports an error or a warning that Verilator treats as one. No lint waiver is used.

| Check | Result | Run |
|---|---|---|
| Verilator 5.046 `--lint-only -Wall` | no warning | `make lint` |
| Yosys `synth -top vibrad_rx_logic` | 9282 generic cells, of which 1303 are flops, every one with an asynchronous reset or set | `make lint`, build/logic_synth.txt, commit 877d5c9 |
| Logic bench | 19 cases, 0 failures, 0 unknown outputs after reset, 235 s of CPU | `make logic`, commit 877d5c9 |

The logic bench (cocotb on Icarus) closes the loops around the model's cases. Its cases on tracking, reset release and PRBS sync check these:

- `tracking_without_limit_cycle` tracks the `synthetic_dr2` pulse for 10^5 words in LOCKED. The cluster, level and taps must not change, no re-choice may be made, at least two rounds must complete, and the FS code read while the loop is home (STATUS.measuring low, polled every 64 words) must stay within 2 codes.
- `noise_tracking_ff_hot` trains on the ff_hot case with 2.5 mV rms of Gaussian noise (fixed seed) on every sampled value, sets ROUND_SPACING to 256 words and runs until ten rounds have completed, at most 80000 words. There must be no PRBS error and no loss of lock. The rounding of every setting polled in LOCKED, from the case's h1 and h2 at the polled code and taps, must stay within h0 / 4 plus (|tap1| + |tap2|) DAC steps for the loop's dither. The short spacing keeps the slice at the visited settings for most of the case and ten rounds within about 43000 words.
- `drift_ff` and `drift_ss` lock on the cold case, then move the cursors, tail, LSBs and offsets linearly to the hot case over 10^5 words and run ROUND_SPACING's reset value plus 8192 words more, so that a whole round falls after the ramp. There must be no PRBS error and no loss of lock. A fresh training on the same line follows. The tracked taps must equal the fresh taps with the code within one step of the fresh code, since both loops dither by a code. Otherwise the tracked rounding must lie within (|tap1| + |tap2| + `RechooseMarginSteps`) DAC steps of the fresh rounding, both from the hot case's h1 and h2.
- `rechoice_at_code_limit` trains on a synthetic pulse with h1/h0 of 0.32, lets the first round end and holds further rounds off while the cursors move over 40,000 words to h1/h0 of 0.48, where clusters 0 and 1 sit on 3 LSB at code 62.7 and the least rounding of all lies at code 63. One round runs there with ROUND_SPACING at 256 words. The cursors then take clusters 0 and 1 past 3 LSB at code 63 over 20,000 words, and the case runs 8192 words more at the reset spacing. There must be no PRBS error and no loss of lock, the FS code must never stay at 63 for more than 256 words, and the code polled while the loop is home must stay below 63.
- `sync_loss_prbs7` and `sync_loss_prbs31` lock on the `synthetic_clean` pulse with that polynomial, then read STATUS.sync_lost and SYNC_LOSSES at four points 64 words apart. After the clean stretch both must be 0. With the polarity swapped by CONTROL.invert the checker must be out of sync, the flag set and at least one loss counted, while the sequencer stays in LOCKED. With the polarity restored the checker must be back in sync with the flag and the count held. After clear_counts both must be 0 again, with no error and at least 768 bits counted.
- `reset_release` feeds random symbols from a clean pulse and releases reset at ten instants spread over a word, two of them 1 ps either side of a `cap[0]` edge. After the leading zero words, 20 words of `data` must appear once, in order, in what was sent, starting on a sub-ADC 0 symbol. The number of zero words and the first symbol's place against the second `cap[0]` edge after the release must be the same for every release.

The tracking, noise and drift cases record the share of their polls in LOCKED that find the loop home (`home_share`).

| Case | Result | CPU |
|---|---|---|
| `tracking_without_limit_cycle` | 5 rounds, no re-choice, home code 21 to 22 in 1325 polls, home share 0.848 | 103 s |
| `noise_tracking_ff_hot` | 10 rounds in 43071 words, no re-choice, 0 errors in 693,472 bits, codes 13 to 22 held, largest rounding 23.3 mV (code 22, taps 1 and 0) against 29.4 mV, home share 0.135 | 48 s |
| `drift_ff` | locked at code 24 with taps 0 and 0, 6 rounds, 1 re-choice, 0 errors in 2,044,816 bits, ends at code 13 with taps 1 and 0 (fresh training: 14, 1 and 0), rounding 5.52 mV (fresh 7.50 mV), home share 0.800 | 106 s |
| `drift_ss` | locked at code 26 with taps 1 and 0, 6 rounds, no re-choice, 0 errors in 2,012,048 bits, ends at code 21 with taps 1 and 0 (fresh training: the same), rounding 2.65 mV (fresh 2.65 mV), home share 0.655 | 126 s |
| `rechoice_at_code_limit` | trained to code 43 with taps 1 and 0 on cluster 2, level 2, the round at the hold done in 3370 words with no re-choice, 4 rounds, 0 errors, code 63 touched 11 times for at most 78 words while clusters 0 and 1 were measured, the setting unchanged to the end | 37 s |
| `reset_release` | 4 zero words after each of the ten releases, then the sent symbols in order from the same `cap[0]` edge | 1.0 s |
| `sync_loss_prbs7` | flag and count 0 after the clean stretch, set and 1 with the polarity swapped (ERROR_COUNT up by 16 and BIT_COUNT by 80 from the read before the swap, then both stopped), held with the polarity restored, 0 after clear_counts with no error in 1,168 bits | 4.1 s |
| `sync_loss_prbs31` | the same figures as `sync_loss_prbs7` | 3.5 s |

The figures are from one run of `signoff sim signoff/vibrad.toml logic --corner tt` (`make logic`) on commit f13b21d, on a machine shared with other jobs, so the CPU times depend on that load. The run on commit 877d5c9 gave the same figures for every case but the CPU times, and the `rechoice_at_code_limit` row is from it.
