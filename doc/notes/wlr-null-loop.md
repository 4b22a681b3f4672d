# WLR null loop

The null pair stores the WLR offset on C_AZ (1 pF of MIM) with both inputs on `vref`. A long loop time constant lowers the held noise, and a short one lets C_AZ acquire within the conversions that `valid` holds back after reset. The loop need not settle in one auto-zero, because each conversion leaves the same disturbance and the stored level converges to a fixed offset.

## Circuit

- The null pair (XM20 on `naz`, XM21 on `vrst`) has a tail of its own on each side (XM3, XM24, 2/4 um) and a 3.2 MOhm rhigh (R1) between the two sources. The resistor sets most of g_null, carries no DC current and costs no headroom under the 0.45 to 0.5 V gate level.
- Each side is split by width: 2 um of gate drains into the leg and 2.5 um (XM31, XM32) into VDDA. This cuts g_null without narrowing the tails.
- Fully unbalanced, the pair still injects its whole side current. Over the first auto-zero from 0 V, C_AZ rises by 17 to 20 mV/us on average (`null_settle`, slow_cold and tt), against 8 mV/us for a plain weak-inversion pair with g_null of 0.095 uS at tt.

## Choice of time constant

The target was g_null near 0.1 uS and tau = C_AZ / g_null near 10 us. The bias current and the rhigh sheet both fall at slow_cold, so tau there is about 1.55 times its tt value. We first set g_null to 0.095 uS at tt with a plain weak-inversion pair. With the sequencer's earlier 112-clock auto-zero, the `null_settle` bench then needed five conversions at tt (0.18 LSB left after the fourth auto-zero), and the rhigh version with 0.076 uS at slow_cold (tau 14.7 us) left 0.40 LSB there. We therefore sized g_null so that tau is about 9.3 us at slow_cold, which gives about 6 us at tt. The held noise at tt is still well inside its row (see the noise note).

## Figures

| corner | g_null (uS) | tau (us) | null-loop DC gain | conversions to 0.1 LSB | stored offset after the 4th auto-zero (LSB) |
|---|---|---|---|---|---|
| tt | 0.169 | 6.0 | 5046 | 3 | below 0.0001 |
| slow_cold | 0.120 | 9.3 | 5445 | 4 | 0.023 |
| slow_hot | 0.149 | 7.5 | 2234 | 3 | 0.0013 |
| fast_hot | 0.262 | 3.5 | 1763 | 2 | below 0.0001 |
| fast_hot at 1.08 V | 0.253 | 3.6 | 1663 | 2 | below 0.0001 |

g_null, tau and the gain come from the `wlr` bench, and the acquisition from `null_settle`, which starts with C_AZ empty and reads `naz` at the end of twelve auto-zeros. The auto-zero is 106 clocks (21.2 us) with the sequencer's present timing. The offset-loop phase margin is 82 to 86 degrees at the four corners and at fast_hot with 1.08 V (`offset_loop`). Each auto-zero leaves about a ninth of the error of the one before (33, 2.9, 0.26, 0.023 LSB at slow_cold), and the stored level settles to within 0.1 uV by the eighth.
