# Crossings of the specification's ranges

The signed-off corners pair slow transistors with the low supply and worst-case passives, and fast transistors with the high supply and best-case passives. `make crossings` runs the crossings that the specification's ranges also allow, from `sweeps/crossings.toml`, on the cells of this tree, with the core from its extracted layout and every other block from its schematic.

- Each block's shortest bench runs at four crossings: fast and hot at 1.08 V (`fast_hot_low`), slow and hot at 1.32 V (`slow_hot_high`), slow and cold with best-case passives (`slow_cold_bcs`) and fast and hot with worst-case passives (`fast_hot_wcs`).
- The `model` bench runs at all twelve crossings of 1.08 and 1.32 V with 0 and 85 C on typical, slow and fast transistors, each with its own passives. Four of them are the signed-off corners.
- The `model` bench also runs at the eight pairings of passives against transistors: slow transistors with best-case passives and fast ones with worst-case passives, at 0 and 85 C with 1.08 and 1.32 V.

## Block benches

The block benches ran with the WLR's six degeneration diodes all at 15/16 um and MP4 at 8.86 um, one cut before the present one (upper diodes 18/16 um, lower 12/16 um, MP4 8.84 um), and were not run again.

| figure (bench) | fast_hot_low | slow_hot_high | slow_cold_bcs | fast_hot_wcs | row |
|---|---|---|---|---|---|
| Vsd at 2 nA, phiT (logpair) | 4.16 | 7.67 | 15.64 | 4.16 | at least 3 |
| K = V_L / phiT (wlr) | 10.62 | 10.53 | 11.07 | 10.55 | |
| Gm flatness, % (wlr) | 10.7 | 5.3 | 20.4 | 7.8 | at most 2 (out of reach everywhere) |
| output conductance, nS (wlr) | 0.146 | 0.056 | 0.020 | 0.151 | at most 0.2 |
| null-loop gain (wlr) | 1851 | 2855 | 9235 | 1177 | at least 400 |
| naz hold, uV (wlr) | 133 | 34 | 1 | 304 | at most 650 |
| stored offset after the fourth auto-zero, LSB (null_settle) | 0.00008 | 0.0005 | 0.00000 | 0.00003 | at most 0.1 |
| offset-loop phase margin, deg (offset_loop) | 79.2 | 82.1 | 79.4 | 83.6 | at least 55 |
| amplifier phase margin, deg / gain, dB (integrator_amp) | 77.6 / 74.1 | 90.5 / 75.3 | 82.2 / 71.6 | 94.8 / 79.7 | at least 55 / 50 |
| headroom of vout, mV (integrator) | 188 | 519 | 287 | 542 | at least 150 |
| I_D against I_P, % (integrator) | -0.022 | -0.022 | -0.027 | -0.019 | within 0.12 |
| I_B / I_D, nA (startup) | 168 / 90.5 | 129 / 71.8 | 113 / 62.9 | 146 / 79.2 | |
| I_D settled to 0.05 %, us (startup) | 167 | 247 | 230 | 205 | at most 424 |
| comparator delay, ns / trip error, LSB / hold move, LSB (comparator) | 13.3 / -0.07 / 0.030 | 27.4 / -0.14 / 0.006 | 33.2 / -0.17 / 0.007 | 15.1 / -0.08 / 0.020 | 60 / 0.3 / 0.3 |
| input kick at 2 nA, LSB / buffer input current, pA (kick) | -0.00 / 1.32 | 0.05 / 0.37 | 0.06 / 0.23 | -0.06 / 1.39 | 0.5 / 2 |

Every block works at every crossing. The rows of these benches (`logpair_headroom`, `wlr_output_conductance`, `wlr_null_gain`, `wlr_hold`, `wlr_null_settle`, `offset_loop_phase_margin`, `integrator_phase_margin`, `integrator_gain`, `integrator_swing`, `slope_ratio`, `bias_startup`, `slope_settle`, `comparator_delay`, `comparator_offset`, `comparator_hold`, `input_kick` and `precharge_leakage`) hold at all four, with nominal devices. The Gm flatness of the WLR stays out, as it is at the signed-off corners. The mismatch rows, the converter, the residual, the noise and the power were not run at these crossings.

## Model

The `model` bench's figures at the twelve crossings and at the eight pairings of passives against transistors (model rows `model_dnl`, `model_inl` and `model_monotonic`):

| transistors, passives | 0 C, 1.08 V | 0 C, 1.32 V | 85 C, 1.08 V | 85 C, 1.32 V |
|---|---|---|---|---|
| typical, typical: INL / DNL (LSB) | 1.90 / 0.22 | 2.02 / 0.20 | 1.54 / 0.21 | 1.32 / 0.20 |
| slow, worst-case | 1.40 / 0.24 | 1.88 / 0.21 | 1.40 / 0.21 | 1.34 / 0.20 |
| fast, best-case | 1.82 / 0.20 | 1.94 / 0.21 | 2.14 / 0.23 | 1.58 / 0.22 |
| slow, best-case | 2.08 / 0.11 | 1.88 / 0.22 | 1.42 / 0.22 | 1.34 / 0.22 |
| fast, worst-case | 1.95 / 0.21 | 1.93 / 0.23 | did not run | 1.70 / 0.24 |

The INL holds within the specification's 3 LSB at the nineteen that ran, from 1.32 to 2.14 LSB, the DNL within 0.5 LSB, and the seven codes rise at every one. The worst is fast transistors with best-case passives at 85 C and 1.08 V. Fast transistors with worst-case passives at 85 C and 1.08 V gave no figure: the comparator deck inside the model bench stopped at 4.8 us with a time step too small, trouble at `xbias.nb` (the stop that the comparator bench stall note records). With the WLR's six degeneration diodes all at 15/16 um and MP4 at 8.86 um it ran and read 2.23 LSB. Three of these conditions are also rows of the sign-off: fast and hot at 1.08 V (`model_inl_fast_hot_low`), slow and cold at 1.32 V (`model_inl_slow_cold_high`), and slow with best-case passives at 0 C and 1.08 V (`model_inl_slow_cold_bcs`, in `signoff/passives.toml`). Slow with best-case passives at 0 C and 1.08 V read 3.30 LSB before the WLR's upper degeneration diodes were widened (note on the model INL with best-case passives).
