# WLR null tails after the tail mirror change

The null pair's tail sources M3 and M24 share the `ibias` gate line with the tail mirror. When M1 and M2 went from 4/4 um to a W/L of 1/6 for the scale's matching, the `ibias` level moved, and with M3 and M24 first scaled to 2/24 um, then 2/16 um, the null tail fell from 40 nA to 20 nA at slow_cold.

| figure, slow_cold | before the change | M3, M24 2/24 um | 2/16 um | 4/16 um | 3/16 um |
|---|---|---|---|---|---|
| g_null (uS, `wlr`) | 0.119 | 0.089 | 0.095 | 0.127 | 0.116 |
| loop time constant (us, `wlr`) | 9.4 | 12.7 | 11.9 | 8.9 | 9.7 |
| stored offset after four auto-zeros (LSB, `null_settle`) | 0.024 | 0.514 | 0.263 | 0.010 | 0.030 |

With 0.089 uS the loop no longer settled in the four settling conversions, and the `wlr_null_settle` row (at most 0.1 LSB) failed at slow_cold. At 4/16 um the loop settled, but its shorter time constant (5.6 us at tt) raised the held null-loop noise from 0.222 to 0.245 LSB, and the `noise` estimate reached 0.397 LSB at tt and 27 C against 0.4. M3 and M24 are now 3/16 um: g_null is 0.174 uS at tt (0.168 before the change), the held term 0.215 LSB and the estimate 0.373 LSB. Runs: `signoff sim signoff/corlex.toml wlr null_settle` at tt, slow_cold and fast_hot for each size.
