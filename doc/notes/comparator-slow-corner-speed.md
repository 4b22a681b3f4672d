# Comparator: trip error under mismatch at the slow corners

## What failed
The ten-sample trip error row now also runs at slow_cold and slow_hot, the corners where the specification judges the residual. With the former cell the `comparator` bench (schematic, 10 samples, default seed) gave -0.342 to -0.203 LSB at slow_cold, two samples beyond -0.3 LSB, with a nominal -0.272 LSB and 54.5 ns of delay. At slow_hot it gave -0.217 to -0.090 LSB.

## Cause
The trip error is almost all delay. We saved the inner nodes of the nominal slow_cold run in a scratch copy of the bench and timed each stage's crossing of its stored level after the input crossed its own.

| node | former cell (ns) | final cell (ns) |
|---|---|---|
| `p1`, preamplifier | 17.5 | 8.9 |
| `s2`, second stage | 39.3 | 24.9 |
| `s3`, third stage | 47.3 | 33.0 |
| `out` at mid-supply | 54.5 | 40.9 |

The preamplifier and the second stage took about 20 ns each. Under mismatch the preamplifier's stored output `p1` lands anywhere from 0.12 to 0.50 V, which moves its gain and its time constant. In the sample at -0.342 LSB `p1` alone took 31.7 ns.

Doubling the second stage's current with a load of twice the width left its time constant as it was, because the load's drain capacitance grew with it. Raising the current density at the same width is what shortens it.

## Fix
- The comparator's PMOS reference diode is 1/1 um instead of 4/1 um, so every PMOS copy of it runs denser. The tail (6/1 um, copy 6:1) carries 1.9 uA at tt instead of 1.06 uA.
- The second-stage load is 1/0.5 um and carries 570 nA at tt (290 nA before). Its input device is 0.6/0.13 um in two fingers, so its current density and the stored level of `g2` stay as they were. The replica that drives `mid` is 0.25/0.5 um, a quarter of the load.
- The denser tail lifts `p1` in the hold. In the one sample whose `p1` was stored 171 mV below `pa`, `g2` then rose to 1.08 to 1.10 V in the hold at slow_hot, at or above vdda, and the stored level moved by 0.14 to 0.19 LSB. The clamp is now 0.3/2 um, twice as wide, so it runs at its former current density. The mirror loads are 2/0.5 um, which narrows the spread of the stored `p1`. In that sample `p1` is now stored 111 mV below `pa`, `g2` peaks at 1.02 V and the hold move is 0.037 LSB at slow_hot.

The analog power on the `power` bench at tt rose from 10.0 to 11.3 uW, and the comparator's supply in the hold from 2.16 to 3.27 uA at tt.

## Attempts
Each attempt reran the `comparator` bench's own decks of the default draw in a scratch copy, with the cell's netlist edited.

| attempt | change from the former cell | slow_cold delay (ns) | slow_cold, ten samples (LSB) | what else was seen |
|---|---|---|---|---|
| 1 | tail 20/1 um (5:1) | 45.7 | not run | |
| 2 | as 1, second-stage load 4/0.5 um, replica 2/0.5 um | 42.7 | not run | second stage as slow as before |
| 3 | reference diode 2/1 um | 39.1 | -0.235 to +0.025 | sample 3 tripped 4.9 ns early with a hold move of 0.20 LSB |
| 4 | reference 1/1 um, tail 6/1 um, load 1/0.5 um, replica 0.5/0.5 um | 37.5 | -0.226 to +0.021 | sample 3 hold move 0.19 LSB |
| 5 | as 4, clamp 0.3/2 um | 38.9 | -0.228 to -0.126 | slow_hot sample 3 hold move 0.19 LSB, `g2` at 1.096 V in the hold |
| 6 | as 5, clamp 0.6/2 um | stopped | not run | timestep too small at 4.81 us on the bias cell's `nb` |
| 7 | as 5, input device 0.6/0.13 um, replica 0.5/1 um | 39.7 | -0.237 to -0.129 | slow_hot sample 3 hold move 0.14 LSB |
| 8 | as 7, mirror loads 4/0.5 um | 42.0 | not complete | slow_hot sample 1 stopped, timestep too small at 4.79 us on `nb` |
| 9 | as 7, mirror loads 2/0.5 um | 40.9 | -0.230 to -0.169 | every run of four corners converged |
| 10 | as 9, replica 0.25/0.5 um | 40.9 | -0.230 to -0.169 | kept |

Attempts 6 and 8 stopped during the reference conversion's trip. We did not trace these stalls and kept a sizing under which every run converged.

## Results
From `signoff sim` of the `comparator` bench with ten samples (schematic, default seed) on the final cell.

| corner | delay (ns) | trip error (LSB) | hold move (LSB) | supply in the hold (uA) | ten samples, trip error (LSB) | ten samples, delay (ns) | ten samples, largest hold move (LSB) |
|---|---|---|---|---|---|---|---|
| tt | 25.0 | -0.125 | 0.012 | 3.27 | -0.141 to -0.099 | 19.8 to 28.3 | 0.032 |
| slow_cold | 40.9 | -0.203 | 0.002 | 2.23 | -0.230 to -0.169 | 33.9 to 46.3 | 0.022 |
| slow_hot | 30.6 | -0.153 | 0.008 | 3.10 | -0.166 to -0.113 | 22.6 to 33.3 | 0.037 |
| fast_hot | 10.8 | -0.054 | 0.027 | 5.28 | | | |

Ten samples at fast_hot, in the scratch copy of attempt 9, gave -0.066 to +0.025 LSB, and one of them tripped 4.8 ns before the input crossed.

The `converter` bench with this cell gives the codes below, the same as before the change except 235 against 236 at 2 uA at fast_hot.

| corner | code at 2 nA / 63 nA / 2 uA | span |
|---|---|---|
| tt | 29 / 128 / 229 | 200 |
| slow_cold | 34 / 128 / 222 | 188 |
| slow_hot | 28 / 128 / 229 | 201 |
| fast_hot | 24 / 128 / 235 | 211 |

At the crossings (`sweeps/crossings.toml`, `comparator` bench only) the delay, trip error and hold move are 12.9 ns, -0.065 and 0.029 LSB at fast_hot_low, 26.8 ns, -0.134 and 0.006 LSB at slow_hot_high, 32.9 ns, -0.164 and 0.005 LSB at slow_cold_bcs and 14.8 ns, -0.074 and 0.019 LSB at fast_hot_wcs.
