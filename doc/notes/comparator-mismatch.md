# Comparator: trip error under mismatch

## What failed
The ten-sample mismatch row on the `comparator` bench (schematic, tt) failed with 3 of 10 samples tripping 0.33 to 0.34 LSB late, the delay spread from 29 to 68 ns against 32 ns nominal. With the slope chain as it stood at the start of this work the same seeds gave -0.24 to +0.17 LSB and a delay of -35 to +49 ns. The samples fall on both sides of the stored level, so whether the row holds depends on the draw.

## Cause
We saved the inner nodes of the cell in a scratch copy of the bench. The third stage was an exact copy of the second, meant to sit at its own trip point whenever `s2` returns to its stored level. The two stages use minimum-size input devices, and under mismatch they differ by about 18 mV (one sigma). Their gain of about 14 turns that into a stored `s3` anywhere from 0.03 to 0.76 V, so at the trip `s2` sat from 41 mV below to 33 mV above its stored level. That residue reaches the input through the second stage and the preamplifier. The preamplifier's gain itself varies from 9 to 20, because its stored output `p1` lands anywhere from 0.10 to 0.50 V, near the clamp or with the mirror load in triode.

| sample | stored s3 (V) | s2 at the trip, from stored (mV) | stored p1 (V) | preamplifier gain | delay (ns) | trip error (LSB) |
|---|---|---|---|---|---|---|
| 1 | 0.37 | +10 | 0.21 | 17.5 | 24 | -0.12 |
| 2 | 0.70 | +23 | 0.50 | 9.3 | 49 | -0.24 |
| 3 | 0.03 | -41 | 0.10 | 11.1 | -35 | +0.17 |
| 4 | 0.21 | +4 | 0.41 | 19.0 | 23 | -0.12 |
| 5 | 0.35 | +16 | 0.32 | 20.0 | 34 | -0.17 |
| 6 | 0.08 | -13 | 0.46 | 13.5 | 12 | -0.06 |
| 7 | 0.26 | +4 | 0.16 | 16.5 | 24 | -0.12 |
| 8 | 0.51 | +22 | 0.32 | 19.7 | 34 | -0.17 |
| 9 | 0.76 | +33 | 0.25 | 18.6 | 41 | -0.20 |
| 10 | 0.19 | -4 | 0.46 | 11.6 | 20 | -0.10 |

## Fix
The third stage now stores its own trip point. A 74 fF MIM couples `s2` to `g3`, and in az the third stage is closed on itself through a PMOS T-switch. Its input device is a PMOS, so its stored level (vdda less a PMOS gate voltage, 0.57 to 0.99 V over the corners) lies above that of `s2`. In the hold `s2` falls to ground and `g3` follows it down to 0.07 V at slow_cold and 0.66 V at fast_hot, never below ground. The inner switch then has its gate at vdda and its other side `mid3` held at ground, so it leaks almost nothing into `g3`.

The output stage is a copy of the third stage's input device with a current sink. It switches when `s3` has fallen a few tens of millivolts below its stored level, tracks that level over the corners, and draws no crowbar current in az as the former inverter did. Its own mismatch reaches the input divided by the gain of three stages. In az the output device has about 1 V across it against 0.4 V for the third stage's input device, and at its short length that raises its current, so the sink must be well above the third-stage load for `out` to rest low. The sink is 4/2 um, 8/3 of the third-stage load, and it draws current from the trip to the next az.

The price is the third stage's current in the hold, where its input device is on, and the sink's current after the trip. At tt the supply in the hold rose from 1.87 to 2.16 uA and the supply in az fell from 2.62 to 2.53 uA.

## Attempts
Each attempt was run on the `comparator` bench (schematic).

| attempt | change | ten samples at tt (LSB) | nominal |
|---|---|---|---|
| 1 | third stage stored, PMOS input 1/0.5 um, load 2/2 um, former output inverter | -0.32 to -0.26 (delay 52 to 64 ns) | tt -0.29 LSB, 57 ns |
| 2 | as 1, with the output stage a copy of the third stage's input and a sink of 4/2 um | not run | tt -0.25 LSB, 49 ns; slow_cold -0.40 LSB, 79 ns |
| 3 | as 2, with the third stage's input and the output device at 0.3/0.13 um and a load of 1.5/2 um | -0.19 to -0.13 | tt -0.17 LSB, 34 ns; slow_cold -0.28 LSB, 55.6 ns |
| 4 | as 3, with the sink at 8/2 um behind a 0.15/0.13 um NMOS gated by `s3` | -0.20 to -0.14 | tt -0.18 LSB, 35.7 ns; slow_cold -0.28 LSB, 56.7 ns |
| 5 | attempt 3 again (plain 4/2 um sink) | see the results | see the results |

The first attempt removed the spread but left every sample late, because `s3` had to fall from its stored 0.81 V to the inverter's threshold near 0.54 V. In the second the 1/0.5 um PMOS gates loaded `s2` and `s3` and slowed both stages. Minimum-size devices brought the delay back to that of the former cell. The third-stage load sets the trade between delay and supply. A 2/2 um load (about 340 nA in az at tt) gave 54.4 ns at slow_cold and 2.28 uA in the hold at tt, and a 1/2 um load gave 57.8 ns and 2.05 uA. We kept 1.5/2 um, which a scratch copy of the bench with a meter in its source puts at 243 nA in az and 286 nA in the hold at tt.

The plain sink of the third attempt drew 1.0 uA from the trip to the next az at tt and gave an analog power of 9.92 uW on the `power` bench at tt. A sink of 3/2 um left `out` at 0.42 V in az in one of ten samples at tt, and one of 2/2 um left the nominal at 0.51 V, which the logic buffer behind it would see as a level between the rails. An az pull-down on `out` with the 2/2 um sink held az clean but let `out` rise to 0.96 V between the opening of az and the start of integration. An NMOS gated by `s3` in place of the sink held `out` low until `s3` had fallen far (52 ns at tt), and a 1/1 um one in series loaded `s3` (78 ns at tt). The minimum-size series device of the fourth attempt cost 1.1 ns at slow_cold against the plain sink and saved 0.3 uA after the trip at tt, but the node between it and the sink stalled the whole converter. `make transfer` at tt stopped at 775.7 us with a timestep too small on `vdda`, as `s3` fell through 0.9 V at the trip of the 63 nA conversion. Saved waveforms of `vdda`, `cmp` and the comparator's inner nodes showed an ordinary trip up to that point. With 1 fF of wiring on the cell's new nodes the same run went through (INL 4.33 LSB), and so did it with the series device removed, so the cell keeps the plain sink of the third attempt.

## Results
From the `comparator` bench (schematic) with the final cell.

| corner | delay (ns) | trip error (LSB) | hold move (LSB) | supply in the hold (uA) | supply in az (uA) |
|---|---|---|---|---|---|
| tt | 34.1 | -0.170 | 0.007 | 2.16 | 2.53 |
| slow_cold | 55.6 | -0.277 | -0.015 | 1.48 | 1.70 |
| slow_hot | 39.4 | -0.197 | 0.005 | 2.07 | 2.36 |
| fast_hot | 18.2 | -0.091 | 0.008 | 3.51 | 4.18 |
| fast_hot, 1.08 V | 20.1 | -0.101 | 0.016 | 3.09 | 3.61 |

Ten mismatch samples at tt give a trip error of -0.19 to -0.13 LSB, a delay of 25 to 38 ns and a hold move of at most 0.035 LSB.

Ten samples at slow_cold give -0.34 to -0.20 LSB, some of them beyond -0.3 LSB. That corner has no mismatch row. Its nominal trip error of -0.28 LSB is almost all the delay of the preamplifier and the second stage (about 19 and 20 ns), and what spreads it there is their speed. The former cell, in a scratch copy of the bench with its own draw, gave -0.35 to -0.02 LSB there.
