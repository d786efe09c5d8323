# Model: the model build over its CPU budget

The model bench took 7.1 to 9.4 CPU-minutes a corner in the clean-clone CI run, and CI builds the model twelve times (design review L16). On the shared machine here it took 802 CPU-seconds at tt and 589 at ss_hot (commit 037c980). By run at tt: the thresholds staircase 337 s, the sampler 110, the two pulse runs 100 and 96, the ladder 77, the sampler's reference 48 and the level 22.

Every run with clocks steps at its 5 ps cap or closer, so its CPU follows the simulated time. The operating points without clocks (ladder, level, pulse runs, reference) spent most of their time in gmin stepping, which failed at most codes and corners before source stepping took over.

## What changed

- The staircase has 14 levels instead of 20: 1.08 and 1.36 times each outer tap and ±10 mV. On the old tt record a pair 1.08 and 1.36 apart moves a threshold by at most 0.065 mV against the pair with the 1.21 level between. It runs 6 UI after the last level instead of 5, for the new decision count.
- The ladder, level, pulse and reference runs find their operating points by source stepping alone. The ladder's 64 operating points took 15 s instead of 77 at tt, with `reltol=1e-4`. Every tap then lands within 19 µV of gmin stepping's and every LSB within 6.8 µV (24 and 9 µV without it), where gmin stepping's own result moves by 11 µV when its first iteration is skipped.
- `probe_low` runs at a 10 ps step. Its last edge is 4 ns before the stretch that is read, where it stays within 3 µV of the 5 ps run at tt and ss_hot.
- The sampler and its reference run 2.6 ns instead of 3.6. On the old records the fit over the shorter run moves the T/H gain by 0.0002 at most, the aperture by 0.1 ps, the pedestal by 0.03 mV and the clock delays and skews by 0.18 ps at most, against an edge-to-edge spread of the skews of 0.13 to 0.28 ps.

The bench then took 454 CPU-seconds at tt, 400 at ss_hot and 373 at ff_hot (commit 34c2c8b), 57 to 68 % of before. That is 6.2 to 7.6 CPU-minutes here, so the 4 CPU-minute target is not met. The staircase is still half of it.

## Tried and left out

| Change | Why it was left out |
|---|---|
| Staircase at a 10 ps step | stopped with "timestep too small" at the bias cell's `ncm` at tt, as the ladder's code sweep did at ss_cold |
| Staircase without one quiet period, or without the lead-in | the lowest threshold moved by 0.03 mV, or by 0.3 mV |
| Eight staircase levels, one between each pair of thresholds | linear interpolation over 45 to 65 mV moved thresholds by up to 0.22 mV and the gain by 2 % |
| One pulse run from the operating point at -1 | h0 moved by 2 mV and the timing margin at tt under 0.25 UI (failure note "Model: the pulse depends on how settled the -1 level is"), and again in the second round (h0 145.13 against 143.01 mV, 0.258 against 0.243 UI) |
| 36 UI after the probe instead of 56 | margin and timing unchanged at ff_hot, but the levels that the lane is compared with moved by 4.8 mV rms, because the lump then sits on other symbols |
| Sampler run of 2.1 ns | the pedestal moved by 0.11 to 0.15 mV |
| Ladder codes by a transient code sweep | stopped with "timestep too small" at the bias cell's `ncm`, and codes 24 to 26 had not settled within 30 ns |
| Staircase at an 8 ps step (second round, tt) | stopped with "timestep too small" at `ncm` 4.0 ns in, and at a 10 ps step 1.0 ns in |
| Clock sources as behavioural PWL sources, which set no breakpoints (second round, tt) | the sampler took 528 time points instead of 648 and the staircase 1916 instead of 2337, 9 to 14 % less transient time, but the thresholds moved by up to 0.49 mV and the sampler's held values by up to 0.46 mV, because the clock ramps' corners are no longer time points |
| `probe_low` at a 20 ps step | the read stretch moved by 14 µV at most at tt, half that on the pulse, but at ff_hot the phase search's margin is tied at 2194 and 2195 ps within 4 µV, and the change moved the phase to 2194 ps, where the RTL trains code 14 instead of 13 and the margin is 47.34 mV instead of 49.32 mV (the lane at code 14 gave 0 errors and 90.65 mV against the model's 84.81 mV) |
| `reltol=2e-3` on the sampler deck | 2277 Newton iterations instead of 2346, no gain in time |
| Ladder codes by a `.dc` sweep of a behavioural code source | Newton from the neighbouring code still took about 800 iterations a code (53,326 in all with `itl2=400`), and without a larger `itl2` most codes fell back to gmin stepping |
| Nodesets at the ladder's taps and `vcm_in`, or `noopiter`, for the staircase's operating point | 504 and 565 iterations against 569, the same time |

## Figures before and after

Model bench, `signoff sim signoff/vibrad.toml model --corner C`, commits 037c980 and 34c2c8b:

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| margin_mv | 77.76 | 77.79 | 65.23 | 65.41 | 49.18 | 48.81 |
| timing_margin_ui | 0.257 | 0.257 | 0.260 | 0.261 | 0.195 | 0.234 |
| phase_ps, fs_code | 2202, 20 | 2202, 20 | 2220, 27 | 2220, 27 | 2192, 12 | 2196, 13 |
| h0, h1, h2 (mV) | 144.86, 34.92, -5.88 | 144.90, 34.89, -5.88 | 130.50, 44.32, -0.80 | 130.50, 44.30, -0.80 | 106.63, 26.38, -1.30 | 109.43, 23.61, -1.35 |
| offset_mv | 10.27 | 10.22 | 10.23 | 10.08 | 10.42 | 10.32 |
| threshold_gain | 1.1200 | 1.1204 | 1.1107 | 1.1110 | 1.1419 | 1.1422 |
| threshold_systematic_mv | 0.36 | 0.41 | 0.33 | 0.40 | 0.42 | 0.54 |
| coupling_min, max | 0.8888, 0.8945 | 0.8881, 0.8943 | 0.8974, 0.9018 | 0.8958, 0.9027 | 0.8726, 0.8769 | 0.8716, 0.8770 |
| preamp_gain_min | 2.691 | 2.741 | 2.059 | 2.120 | 2.273 | 2.350 |
| th_gain, aperture (ps), pedestal (mV) | 0.9901, -5.1, -0.159 | 0.9901, -5.0, -0.172 | 0.9804, -3.6, -0.140 | 0.9803, -3.6, -0.110 | 0.9923, -4.8, -0.070 | 0.9923, -4.8, -0.078 |
| skews, phases 0 to 3 (ps) | -10.27, -9.77, -11.33, -11.78 | -10.16, -9.64, -11.34, -11.88 | -13.79, -13.36, -14.50, -14.94 | -13.71, -13.27, -14.51, -15.02 | -9.47, -8.79, -10.57, -11.12 | -9.39, -8.62, -10.62, -11.30 |
| ladder_linearity_pct | 0.34 | 0.34 | 0.50 | 0.51 | 0.75 | 0.75 |

The thresholds moved by at most 0.15, 0.15 and 0.16 mV at the three corners, about what the 5 ps step itself costs against 2 ps (0.14 mV at tt). The largest moves are on sub-ADCs 0 and 1, whose T/Hs return to track before the level steps. Their gates keep about 0.5 % of the level they restart on (`restart_memory` of the thresholds bench of the input structure, which last stood at commit 773e994), and the outer levels now step by 42 mV where they stepped by 20. The systematic error follows them. `preamp_gain_min` is now the slope over 0.28 of a tap instead of 0.13, so it reads 1.9 to 3.4 % higher, and no row reads it.

At ff_hot the phase search's margin is flat within 0.1 mV between 2192 and 2196 ps, where the stand-in changes code, so the 0.1 mV change in the offsets moved the chosen phase by 4 ps, the trained code from 12 to 13 and the timing margin from 0.195 to 0.234 UI. At the same phase the two models agree: at 2192 ps the model after gives 49.30 mV and 0.195 UI, and at 2196 ps the model before gives 48.71 mV and 0.233 UI (both recomputed from the runs above, with the RTL's training at that phase).

At ss_cold the bench after gave 97.26 mV and 0.312 UI (506 CPU-seconds), where the clean-clone CI run gave 96.1 mV and 0.315 UI. The RTL trained code 26 where it had trained 27, and the two codes' rounding differs by 1.25 mV. With code 27 at the same phase (2219 ps) the model after gives 96.01 mV, a rounding of 8.96 mV and 0.316 UI, as in the CI run. At ff_cold the bench after gave 74.88 mV and 0.312 UI (456 CPU-seconds, code 24, rounding 11.23 mV, residual 39.47 mV, offset 13.19 mV), where the CI run gave 75.1 mV and 0.306 UI (code 24, 10.7, 39.9 and 13.2 mV). The old 20-level staircase, rerun at ff_cold on the same taps, places every threshold within 0.20 mV of the new one, and both give a systematic error of 0.97 mV, which comes from sub-ADCs 0 and 1 placing the lowest threshold 1 mV below sub-ADCs 2 and 3. The ss_cold and ff_cold runs after ran their block simulations one at a time, and no run before was made at those corners here.

## Second round

The ladder's codes 31 and 63 now run alone first and the 64 codes beside the staircase, the staircase has no quiet period, and every run's log carries ngspice's resource summary (Peak-distortion model, Run time). At tt the bench's wall time fell from 321 to 287 s, but its CPU time stayed near 530 s, so the 4 CPU-minute target is still not met. The staircase, the sampler and the pulse runs spend 92 % of their transient time in device evaluation, at 3.5 to 3.8 Newton iterations a time point, and their time points are set by the 5 ps cap (10 ps in `probe_low`) and by the sources' breakpoints, neither of which can change without moving the figures.
