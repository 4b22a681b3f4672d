# Held null-loop noise after the longer time constant

The first cut's `noise` bench gave 0.49 LSB rms at tt and 27 C against the 0.4 LSB row, with 0.40 LSB of it from the null-loop noise held on C_AZ at a loop time constant of 1.7 us. The held term falls as the square root of the time constant for white noise, so we lowered g_null (see the null-loop note).

| figure (`noise`, tt) | 27 C | 85 C |
|---|---|---|
| held null-loop term (LSB rms) | 0.233 | 0.234 |
| integrate state at 2 nA / 63 nA / 2 uA, with the held term (LSB rms) | 0.307 / 0.298 / 0.342 | 0.302 / 0.292 / 0.325 |
| noise_lsb, the worst input | 0.342 | 0.325 |

The loop time constant at tt is 6 us rather than the 10 us of the budget, because slow_cold must acquire C_AZ within four auto-zeros, so the held term is above the budget's 0.15 LSB. The rhigh degeneration resistor of the null pair makes thermal noise in `.noise` (0.232 uV per root hertz for 3.24 MOhm at tt, as 4kTR gives), so its share is in the figure. The integrating amplifier's and the comparator's own noise are still left out, and the budget gives the comparator 0.15 LSB, which would bring 0.342 to about 0.37 LSB.
