# Crossings of the specification's ranges

The signed-off corners pair slow transistors with the low supply and worst-case passives, and fast transistors with the high supply and best-case passives. `make crossings` runs the crossings that the specification's ranges also allow, from `sweeps/crossings.toml`, on the cells of this tree, with the core from its extracted layout and every other block from its schematic.

- Each block's shortest bench runs at four crossings: fast and hot at 1.08 V (`fast_hot_low`), slow and hot at 1.32 V (`slow_hot_high`), slow and cold with best-case passives (`slow_cold_bcs`) and fast and hot with worst-case passives (`fast_hot_wcs`).
- The `model` bench runs at all twelve crossings of 1.08 and 1.32 V with 0 and 85 C on typical, slow and fast transistors, each with its own passives. Four of them are the signed-off corners.

## Block benches

| figure (bench) | fast_hot_low | slow_hot_high | slow_cold_bcs | fast_hot_wcs | row |
|---|---|---|---|---|---|
| Vsd at 2 nA, phiT (logpair) | 4.16 | 7.67 | 15.64 | 4.16 | at least 3 |
| K = V_L / phiT (wlr) | 10.98 | 10.73 | 11.36 | 10.84 | |
| Gm flatness, % (wlr) | 9.8 | 5.2 | 26.0 | 6.9 | at most 2 (out of reach everywhere) |
| output conductance, nS (wlr) | 0.146 | 0.056 | 0.019 | 0.151 | at most 0.2 |
| null-loop gain (wlr) | 1850 | 2857 | 9340 | 1177 | at least 400 |
| naz hold, uV (wlr) | 133 | 34 | 1 | 304 | at most 650 |
| stored offset after the fourth auto-zero, LSB (null_settle) | 0.00008 | 0.0005 | 0.00000 | 0.00003 | at most 0.1 |
| offset-loop phase margin, deg (offset_loop) | 79.2 | 82.1 | 79.4 | 83.6 | at least 55 |
| amplifier phase margin, deg / gain, dB (integrator_amp) | 77.6 / 74.1 | 90.5 / 75.3 | 82.2 / 71.6 | 94.8 / 79.7 | at least 55 / 50 |
| headroom of vout, mV (integrator) | 197 | 525 | 293 | 549 | at least 150 |
| I_D against I_P, % (integrator) | -0.021 | -0.022 | -0.027 | -0.018 | within 0.12 |
| I_B / I_D, nA (startup) | 168 / 88.6 | 129 / 70.3 | 113 / 61.6 | 146 / 77.5 | |
| I_D settled to 0.05 %, us (startup) | 170 | 252 | 234 | 209 | at most 424 |
| comparator delay, ns / trip error, LSB / hold move, LSB (comparator) | 13.4 / -0.07 / 0.029 | 27.5 / -0.14 / 0.006 | 33.4 / -0.17 / 0.006 | 15.1 / -0.08 / 0.020 | 60 / 0.3 / 0.3 |
| input kick at 2 nA, LSB / buffer input current, pA (kick) | -0.02 / 1.31 | 0.03 / 0.36 | 0.05 / 0.22 | -0.08 / 1.38 | 0.5 / 2 |

Every block works at every crossing. The rows of these benches (`logpair_headroom`, `wlr_output_conductance`, `wlr_null_gain`, `wlr_hold`, `wlr_null_settle`, `offset_loop_phase_margin`, `integrator_phase_margin`, `integrator_gain`, `integrator_swing`, `slope_ratio`, `bias_startup`, `slope_settle`, `comparator_delay`, `comparator_offset`, `comparator_hold`, `input_kick` and `precharge_leakage`) hold at all four, with nominal devices. The Gm flatness of the WLR stays out, as it is at the signed-off corners. The mismatch rows, the converter, the residual, the noise and the power were not run at these crossings.

## Model

The `model` bench's figures at the twelve crossings (model rows `model_dnl`, `model_inl` and `model_monotonic`):

| transistors | 0 C, 1.08 V | 0 C, 1.32 V | 85 C, 1.08 V | 85 C, 1.32 V |
|---|---|---|---|---|
| typical, INL / DNL (LSB) | 2.05 / 0.21 | 1.99 / 0.20 | 1.40 / 0.20 | 1.31 / 0.20 |
| slow, worst-case passives | 2.19 / 0.14 | 2.04 / 0.21 | 1.43 / 0.21 | 1.31 / 0.20 |
| fast, best-case passives | 1.99 / 0.21 | 2.11 / 0.22 | 2.03 / 0.22 | 1.69 / 0.22 |

The INL holds within the specification's 3 LSB at every crossing, the DNL within 0.5 LSB, and the seven codes rise at every one. Slow at 0 C and 1.08 V is the worst, where the WLR's headroom compresses the top end. The two crossings that the signed-off corners leave out and that bound the INL, fast and hot at 1.08 V and slow and cold at 1.32 V, are also rows of the sign-off (`model_inl_fast_hot_low`, `model_inl_slow_cold_high`).
