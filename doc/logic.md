# Receiver logic

`vibrad_rx_logic` takes the four sub-ADCs' thermometer codes and turns them into 16 decided symbols a word. Each sub-ADC is captured on its own clock `cap[k]` and demultiplexed 1:4 at 2 GHz. The four phase domains are retimed into a 500 MHz word clock, which the logic makes by dividing `cap[0]` by four. On the word clock the codes are decoded with bubble correction and decided by a two-tap loop-unrolled DFE with whole-LSB taps. A data-filtered sign-sign LMS loop sets the ladder's FS code, a sequencer runs calibration, a PRBS checker counts errors, and an APB slave gives access to the registers.

## Ports

| Port | Dir | Width | Description |
|---|---|---|---|
| `cap` | in | 4 | capture clocks, 2 GHz, `cap[k]` lags `cap[0]` by k x 125 ps |
| `rst_n` | in | 1 | asynchronous reset, active low |
| `adc0` .. `adc3` | in | 7 each | thermometer code of sub-ADC k, bit j set when the input is above threshold (j - 3) LSB, valid on the rising edge of `cap[k]` |
| `word_clk` | out | 1 | `cap[0]` divided by four, 500 MHz, low during reset |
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

Symbol n of the line is sampled by sub-ADC n mod 4, so bit 4i + k of `data` comes from sub-ADC k. The APB slave and every output but `word_clk` are synchronous to `word_clk`. Every flop resets asynchronously, so no output is unknown while `rst_n` is low or after it.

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
| `AverageWordsLog2` | 8 | a settled code is averaged over 2^8 words |
| `HysteresisCodes` | 2 | code drift in tracking that re-rounds the taps |
| `SyncWords` | 4 | consecutive clean words that lock the PRBS checker |
| `LossErrors` | 4 | errors in one word that drop the checker's lock |

## Registers

Registers are 32 bits wide. Unused bits read 0 and writes to them are ignored. Time-outs count words.

| Address | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0x00 | CONTROL | RW | 0x1 | [0] enable, [1] prbs31, [2] invert, [3] restart, [4] clear_counts |
| 0x04 | STATUS | RO | 0x0 | [2:0] state, [4] locked, [5] fail, [6] dfe_on, [7] prbs_sync |
| 0x08 | FAIL_CAUSE | RO | 0x0 | [2:0] cause |
| 0x0C | FS_CODE | RO | StartCode | [5:0] fs_code, [13:8] code at which the taps were last rounded |
| 0x10 | TAPS | RO | 0x0 | [2:0] tap1, [6:4] tap2 (two's complement, LSB), [9:8] level (LSB), [13:12] tracked cluster |
| 0x14 | CLUSTERS | RO | 0x0 | [8x+7:8x] settled code of cluster x in quarter codes |
| 0x18 | ERROR_COUNT | RO | 0x0 | [31:0] bit errors counted in LOCKED, saturating |
| 0x1C | BIT_COUNT | RO | 0x0 | [31:0] bits compared in LOCKED, saturating |
| 0x20 | SETTLE_WORDS | RW | SettleWords | [31:0] |
| 0x24 | SIGNAL_TIMEOUT | RW | SignalTimeoutWords | [31:0] |
| 0x28 | ACQUIRE_TIMEOUT | RW | AcquireTimeoutWords | [31:0] |
| 0x2C | LIMIT_TIMEOUT | RW | LimitTimeoutWords | [31:0] |
| 0x30 | LOCK_TIMEOUT | RW | LockTimeoutWords | [31:0] |
| 0x34 | START_CODE | RW | StartCode | [5:0] |

CONTROL fields:

- enable holds the sequencer in RESET while it is 0.
- prbs31 selects PRBS31 (x^31 + x^28 + 1) for the checker, and 0 selects PRBS7 (x^7 + x^6 + 1).
- invert inverts the data into the checker.
- restart and clear_counts act when 1 is written and read as 0. restart sends the sequencer back to RESET. clear_counts clears ERROR_COUNT and BIT_COUNT.

Cluster x is the set of symbols whose history, relative to the symbol itself, is (d[n] d[n-1], d[n] d[n-2]) = (+1, +1), (+1, -1), (-1, +1) and (-1, -1) for x = 0 to 3. Its level is h0 + h1 d[n] d[n-1] + h2 d[n] d[n-2].

## Sequencer

| Code | State | Action | Leaves for |
|---|---|---|---|
| 0 | RESET | FS code at START_CODE, DFE off, loops idle | SETTLE when enable is 1 |
| 1 | SETTLE | waits SETTLE_WORDS for the module's coupling capacitors | ACQUIRE |
| 2 | ACQUIRE | signal check, then the four clusters in turn with the DFE off, then the choice of cluster, level and taps | TRACK, or FAIL |
| 3 | TRACK | DFE on, FS loop on the chosen cluster until it settles | CHECK, or FAIL |
| 4 | CHECK | waits for the PRBS checker's lock | LOCKED, or FAIL |
| 5 | LOCKED | tracks and counts errors | FAIL at a code limit |
| 6 | FAIL | loops frozen, cause held in FAIL_CAUSE | RESET on restart |

| Cause | Name | Raised when |
|---|---|---|
| 0 | none | |
| 1 | no signal | ACQUIRE sees no symbol above +1 LSB and none below -1 LSB at START_CODE within SIGNAL_TIMEOUT |
| 2 | DAC at a limit | the FS code stays at `CodeMin` or `CodeMax` for LIMIT_TIMEOUT words in ACQUIRE, TRACK, CHECK or LOCKED |
| 3 | acquisition time-out | one cluster in ACQUIRE, or the loop in TRACK, does not settle within ACQUIRE_TIMEOUT |
| 4 | no PRBS lock | the checker does not lock within LOCK_TIMEOUT in CHECK |
