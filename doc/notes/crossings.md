# Crossings of the specification's ranges

The signed-off corners pair slow transistors with the low supply and worst-case passives, and fast transistors with the high supply and best-case passives. `make crossings` runs the crossings that the specification's ranges also allow, from `sweeps/crossings.toml`, on the cells of this tree, with the core from its extracted layout and every other block from its schematic.

- Each block's shortest bench runs at four crossings: fast and hot at 1.08 V (`fast_hot_low`), slow and hot at 1.32 V (`slow_hot_high`), slow and cold with best-case passives (`slow_cold_bcs`) and fast and hot with worst-case passives (`fast_hot_wcs`).
- The `model` bench runs at all twelve crossings of 1.08 and 1.32 V with 0 and 85 C on typical, slow and fast transistors, each with its own passives. Four of them are the signed-off corners.
- The `model` bench also runs at the eight pairings of passives against transistors: slow transistors with best-case passives and fast ones with worst-case passives, at 0 and 85 C with 1.08 and 1.32 V.

## Block benches

The block benches ran on this tree (`make crossings`).

| figure (bench) | fast_hot_low | slow_hot_high | slow_cold_bcs | fast_hot_wcs | row |
|---|---|---|---|---|---|
| Vsd at 2 nA, phiT (logpair) | 4.16 | 7.67 | 15.64 | 4.16 | at least 3 |
| K = V_L / phiT (wlr) | 10.67 | 10.56 | 11.10 | 10.59 | |
| Gm flatness, % (wlr) | 10.6 | 5.3 | 21.1 | 7.7 | at most 2 (out of reach everywhere) |
| output conductance, nS (wlr) | 0.146 | 0.056 | 0.020 | 0.151 | at most 0.2 |
| null-loop gain (wlr) | 1851 | 2855 | 9245 | 1177 | at least 400 |
| naz hold, uV (wlr) | 133 | 34 | 1 | 304 | at most 650 |
| stored offset after the fourth auto-zero, LSB (null_settle) | 0.00008 | 0.0004 | 0.00000 | 0.00006 | at most 0.1 |
| offset-loop phase margin, deg (offset_loop) | 79.2 | 82.1 | 79.5 | 83.7 | at least 55 |
| amplifier phase margin, deg / gain, dB (integrator_amp) | 77.6 / 74.1 | 90.5 / 75.3 | 82.2 / 71.6 | 94.8 / 79.7 | at least 55 / 50 |
| headroom of vout, mV (integrator) | 189 | 520 | 287 | 543 | at least 150 |
| I_D against I_P, % (integrator) | -0.021 | -0.022 | -0.027 | -0.018 | within 0.12 |
| I_B / I_D, nA (startup) | 168 / 90.3 | 129 / 71.6 | 113 / 62.7 | 146 / 79.0 | |
| I_D settled to 0.05 %, us (startup) | 167 | 248 | 231 | 206 | at most 424 |
| comparator delay, ns / trip error, LSB / hold move, LSB (comparator) | 13.2 / -0.07 / 0.030 | 27.4 / -0.14 / 0.006 | 33.4 / -0.17 / 0.006 | 15.1 / -0.08 / 0.020 | 60 / 0.3 / 0.3 |
| input kick at 2 nA, LSB / buffer input current, pA (kick) | -0.01 / 1.32 | 0.05 / 0.37 | 0.05 / 0.23 | -0.06 / 1.38 | 0.5 / 2 |

Every block works at every crossing. The rows of these benches (`logpair_headroom`, `wlr_output_conductance`, `wlr_null_gain`, `wlr_hold`, `wlr_null_settle`, `offset_loop_phase_margin`, `integrator_phase_margin`, `integrator_gain`, `integrator_swing`, `slope_ratio`, `bias_startup`, `slope_settle`, `comparator_delay`, `comparator_offset`, `comparator_hold`, `input_kick` and `precharge_leakage`) hold at all four, with nominal devices. The Gm flatness of the WLR stays out, as it is at the signed-off corners. The mismatch rows, the converter, the residual, the noise and the power were not run at these crossings.

## Model

The `model` bench's figures at the twelve crossings and at the eight pairings of passives against transistors (model rows `model_dnl`, `model_inl` and `model_monotonic`):

| transistors, passives | 0 C, 1.08 V | 0 C, 1.32 V | 85 C, 1.08 V | 85 C, 1.32 V |
|---|---|---|---|---|
| typical, typical: INL / DNL (LSB) | 1.90 / 0.22 | 2.02 / 0.21 | 1.54 / 0.21 | 1.32 / 0.20 |
| slow, worst-case | 1.40 / 0.24 | 1.88 / 0.21 | 1.40 / 0.21 | 1.34 / 0.21 |
| fast, best-case | 1.82 / 0.20 | 1.94 / 0.21 | 2.14 / 0.23 | 1.58 / 0.22 |
| slow, best-case | 2.04 / 0.12 | 1.88 / 0.22 | 1.42 / 0.22 | 1.34 / 0.22 |
| fast, worst-case | 1.95 / 0.21 | 1.93 / 0.23 | 2.26 / 0.25 | 1.70 / 0.24 |

The INL holds within the specification's 3 LSB at all twenty, from 1.32 to 2.26 LSB, the DNL within 0.5 LSB, and the seven codes rise at every one. The worst is fast transistors with worst-case passives at 85 C and 1.08 V. Three of these conditions are also rows of the sign-off: fast and hot at 1.08 V (`model_inl_fast_hot_low`), slow and cold at 1.32 V (`model_inl_slow_cold_high`), and slow with best-case passives at 0 C and 1.08 V (`model_inl_slow_cold_bcs`, in `signoff/passives.toml`).
