# Slope currents: I_P against ibias_slope

I_P is half of `ibias_slope` by geometry: MS0 to MB0 is 1 to 4 with the same 1 um fingers, the PMOS boost mirror is 1 to 1, and the gate diode MG0 is one 20/25 um thick-oxide segment while each unit is eight of them in series (slope gate-current note). The cascodes of the chain run at the current density of the unit cascodes, so the segments see the same drain voltage.

## What failed
The first boost chain used a 4/50 um gate diode with single 4/400 um units. The `integrator` bench at tt gave I_P = 82.2 nA instead of 63.6 nA (+29 %). A DC run of the two devices alone gave eight units 1.27 (tt), 1.42 (slow_cold), 1.31 (slow_hot) and 1.12 (fast_hot) times the 4/50 um device's current, so the length dependence of the threshold also moved alpha by 12 % between corners. A series stack of eight 4/50 um segments gave 0.99, 0.99, 1.00 and 0.97, and the units are now built that way.

A 2/25 um reference then held `ibias_slope` at 0.24 to 0.29 V instead of the 0.38 to 0.41 V of the first cut, and the bias output, with 4 um long devices, delivered 3 % more at fast_hot. The 1/67 um reference restores the level.

A cascode bias `ncas` lowered to 0.21 V (fast_hot) left the gate diode with 0.08 V of drain voltage, and I_P fell to 84 nA; the chain cascodes were then sized to the unit density and `ncas` set to 0.38 to 0.55 V.

## Result
| corner | I_P before (nA) | I_P now (nA) |
|---|---|---|
| tt | 63.6 | 63.4 |
| slow_cold | 50.0 | 49.9 |
| slow_hot | 65.8 | 66.0 |
| fast_hot | 91.7 | 87.2 |
| fast_hot, 1.08 V | 87.9 | 83.4 |

The stack gives slightly less than an eighth of the diode at fast_hot, so alpha there is 5 % lower than before (`integrator` bench). That widens the fast_hot span by about the same fraction and adds 11 mV of headroom at 1.08 V.
