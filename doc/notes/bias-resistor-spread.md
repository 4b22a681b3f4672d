# Bias: spread of the core current over the corners

## What failed
On the `startup` bench the first bias gave I_B of 77, 120, 126 and 241 nA at slow_cold, tt, slow_hot and fast_hot, a 3.1x spread. With I_D = 0.53 I_B the real excursion on the `comparator` bench at fast_hot was 0.70 V, which clips at 1.08 V.

## Cause
The constant-gm core sets I_B = n phiT ln(8) / R1. With R1 in rhigh, three terms add up at fast_hot: phiT rises by 19% from 27 C to 85 C, rhigh's sheet resistance is 25% low at its best-case corner, and its temperature coefficient of -2300 ppm/K takes another 13% off at 85 C. At slow_cold the same terms go the other way (-9%, +25%, +6%). rppd has a 10% corner spread and +170 ppm/K.

## Fix
R1 is now 1200 um of rppd (about 620 kOhm) and the PTAT resistor R3 of the vrst generator, 3160 um of rppd, follows it so that their ratio, which sets the PTAT part of vrst, is unchanged. The `startup` bench gives:

| corner | I_B (nA) | I_D (nA) | vrst (mV) |
|---|---|---|---|
| tt | 120.2 | 63.4 | 458 |
| slow_cold | 94.0 | 49.9 | 482 |
| slow_hot | 123.8 | 65.7 | 500 |
| fast_hot | 178.6 | 92.0 | 469 |

alpha = I_D / I_B stays 0.53 at tt. The spread is now 1.9x. phiT and rppd alone predict 1.31 times the tt current at fast_hot and 0.83 times at slow_cold, a 1.6x spread; the simulated figures are 13% higher at fast_hot and 6% lower at slow_cold. About a third of the fast_hot excess goes with the supply (171 nA at fast_hot with 1.08 V), and the rest was not traced. A flatter current would need a resistor with a positive temperature coefficient near that of phiT, and the kit has none of useful sheet resistance.
