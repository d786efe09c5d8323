# Model: the pulse depends on how settled the -1 level is

The pulse runs start from the transmitter's idle level and hold -1 for 32 UI before the probe. The level at a tracking T/H has then reached -188.1 mV at tt, where the front end's operating point with the transmitter at -1 gives -205.7 mV, because the channel and CTLE carry a slow tail (post-cursors of 0.2 to 1.9 mV out to 35 UI and a lump of 10 mV beyond).

The flipped probe's pulse follows that level. At the model's phase at tt (2202 ps, T/H gain 0.9901) the cursors h0, h1 and h2 are:

| Level ahead of the probe | h0 (mV) | h1 (mV) | h2 (mV) |
|---|---|---|---|
| after 32 UI of -1 (-188.1 mV), the model bench | 144.86 | 34.94 | -5.88 |
| after 64 UI of -1 (-197.4 mV) | 144.19 | 34.82 | -5.63 |
| settled, one run from the operating point at -1 (-205.7 mV) | 142.78 | 34.67 | -5.30 |

These were `pulse_run` with the history set to 64 UI, and a single 57 UI run from the operating point at -1 against its own first value, on the tt header and cells of the model bench at commit 037c980. A model bench built on the settled run gave a margin of 75.88 mV and a timing margin of 0.242 UI at tt, against 77.76 mV and 0.257 UI, so the timing margin falls under its 0.25 UI row.

The settled run would have replaced two runs of 89 UI with one of 57 UI, about a third of their CPU. It is not used, because it moves h0 by 2 mV, and the lane at tt agreed with the 32 UI model within 0.6 % (clean-clone CI run). Which background level the pulse should be taken on is left to a lane comparison of both models; until then the pulse runs keep 32 UI.
