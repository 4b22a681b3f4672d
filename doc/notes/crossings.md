# Crossings of the specification's ranges

The signed-off corners pair slow transistors with the low supply and worst-case passives, and fast transistors with the high supply and best-case passives. `make crossings` runs each block's shortest bench at the four crossings that the specification's ranges also allow, from `sweeps/crossings.toml`: fast and hot at 1.08 V (`fast_hot_low`), slow and hot at 1.32 V (`slow_hot_high`), slow and cold with best-case passives (`slow_cold_bcs`) and fast and hot with worst-case passives (`fast_hot_wcs`). The core is simulated from its extracted layout and every other block from its schematic.

## Results

From `make crossings` (`signoff sim sweeps/crossings.toml`), on the cells of this tree, after the thick-oxide slope line, the comparator's stored third stage and the shielded `vrst` column in the drawn WLR.

| figure (bench) | fast_hot_low | slow_hot_high | slow_cold_bcs | fast_hot_wcs | row |
|---|---|---|---|---|---|
| Vsd at 2 nA, phiT (logpair) | 4.16 | 7.67 | 15.64 | 4.16 | at least 3 |
| K = V_L / phiT (wlr) | 10.92 | 11.17 | 12.06 | 10.65 | |
| Gm flatness, % (wlr) | 13.7 | 6.1 | 20.2 | 7.5 | at most 2 (pending everywhere) |
| output conductance, nS (wlr) | 0.149 | 0.067 | 0.027 | 0.149 | at most 0.2 |
| null-loop gain (wlr) | 1693 | 2335 | 6749 | 1155 | at least 400 |
| naz hold, uV (wlr) | 97 | 32 | 0.8 | 199 | at most 650 |
| stored offset after the fourth auto-zero, LSB (null_settle) | 0.00004 | 0.0008 | 0.00004 | 0.0002 | at most 0.1 |
| offset-loop phase margin, deg (offset_loop) | 80.6 | 83.5 | 81.5 | 84.3 | at least 55 |
| amplifier phase margin, deg / gain, dB (integrator_amp) | 77.9 / 73.9 | 90.8 / 75.2 | 82.4 / 71.6 | 95.4 / 79.6 | at least 55 / 50 |
| headroom of vout, mV (integrator) | 185 | 522 | 292 | 537 | at least 150 |
| I_D against I_P, % (integrator) | -0.006 | -0.004 | -0.005 | -0.002 | within 0.12 |
| I_B / I_D, nA (startup) | 171 / 92.0 | 130 / 70.9 | 115 / 61.8 | 149 / 80.7 | |
| I_D settled to 0.05 %, us (startup) | 138 | 210 | 189 | 173 | at most 424 |
| comparator delay, ns / trip error, LSB / hold move, LSB (comparator) | 22.4 / -0.11 / 0.015 | 36.5 / -0.18 / 0.001 | 44.9 / -0.22 / -0.005 | 24.5 / -0.12 / 0.007 | 60 / 0.3 / 0.3 |
| input kick at 2 nA, LSB / buffer input current, pA (kick) | -0.11 / 0.52 | 0.08 / 0.07 | 0.07 / 0.04 | -0.15 / 0.57 | 0.5 / 2 |

Every block works at every crossing, and every row that holds at the signed-off corners holds here too. The Gm flatness of the WLR stays out, as it is at the signed-off corners. The converter itself was not run at the crossings.
