# Model INL with best-case passives on slow transistors

The specification's ranges pair slow transistors with best-case resistors, capacitors and bipolars. At 1.08 V and 0 C (`slow_cold_bcs`) the `model` bench gave 3.30 LSB against the 3 LSB of the INL row, with DNL 0.10 LSB, a span of 188 codes and monotonic codes. Every other pairing of passives against transistors held on the transistor transfer, and so did the twelve crossings of process, supply and temperature.

## Why the benches passed

The model ran only at the twelve crossings, each with its own process's passives. `make crossings` ran `slow_cold_bcs` with the block benches alone, whose rows held there.

Run at `slow_cold_bcs`, the `model` bench also met a fault of its own and gave 13.7 LSB. The `wlr` bench's transfer curve ran a fresh operating point at each of its 51 steps. At 3.16 nA one of them landed on the bias cell's low-current equilibrium, with I_B at 0.59 nA and `vrst` at 47 mV. Released from that state (an `.ic` on `nb`, `pb`, `sx` and `nsrc`), a transient brings I_B back to 113 nA within 30 us, so the state is unstable and not the circuit's. The curve is now one DC sweep, each point starting from the one before. Each line carries the tail current, and the model's parameter step rejects a curve whose tail current departs by more than 1 % from its median. The bench's other figures did not change.

The row `model_inl_slow_cold_bcs` now holds this pairing in its own configuration, `signoff/passives.toml`, which CI runs. In the main configuration every row would also run at a new corner.

## Cause

Codes per half decade from 2 nA up, on a scratch copy of the `wlr` bench's transfer-curve section (log pair and WLR from their schematics, `naz` held at `vrst`, one DC sweep). INL is read on the continuous curve of the WLR output current against ln(Iin), scaled to a 200-code span:

| conditions | 2 to 6.3 nA | 6.3 to 20 | 20 to 63 | 63 to 200 | 200 to 632 | 632 nA to 2 uA | INL (LSB) |
|---|---|---|---|---|---|---|---|
| ss, worst-case passives, 1.08 V, 0 C | 33.8 | 34.6 | 33.7 | 32.1 | 31.9 | 33.8 | 2.18 |
| ss, best-case passives, 1.08 V, 0 C | 34.4 | 35.1 | 34.0 | 32.2 | 31.6 | 32.8 | 3.47 |

The upper half compresses because the WLR's tail runs out of headroom. Near 2 uA the `inn` side carries most of the tail, so the tail node sits three Vgs below `vref`. Best-case resistors raise the bias cell's current from 93 to 113 nA, which lowers that node further. At 2 uA it stood at 81 mV, 3.4 phiT at 0 C, with 13 mV across the upper half of the tail's self-cascode. The tail current read 112.3, 110.0 and 104.5 nA at 1.3 nA, 63 nA and 2 uA (`[ids]` of M23, scratch deck). With worst-case passives it read 92.4, 91.3 and 88.4 nA, and on typical transistors at 1.32 V it stayed at 111 nA. The WLR's Gm goes with its tail current, so the top end lost codes.

## Attempts

Worst INL of the scratch deck over 21 conditions. These were tt at 1.2 V and 27 C, the twelve crossings, and the eight pairings of passives against transistors (slow with best-case, fast with worst-case, at 0 and 85 C with 1.08 and 1.32 V). The span scale is the swing of the WLR output current from 2 nA to 2 uA over I_B, at fast_hot against slow_cold.

| WLR | best-case passives, slow, 1.08 V, 0 C | worst of 21 | span scale, fast_hot over slow_cold |
|---|---|---|---|
| as it was | 3.47 | 3.47 | 1.050 |
| 1. tail mirror M1, M2 at 24/72 um, 48/72 um or 12/36 um, or without its upper half | 2.94 to 3.66 | 2.94 to 3.66 | 1.062 to 1.760 |
| 2. input devices M4, M5, M8 at 80/4 um (W/L 20 kept), bump `inn` device 24/4 um | 2.22 | 2.22 | 1.041 |
| 3. degeneration diodes 14/16 um | 2.26 | 2.26 | 1.050 |
| 3. degeneration diodes 15/16 um | 1.87 | 2.09 | 1.052 |
| 3. degeneration diodes 16/16 um | 1.57 | 2.13 | 1.056 |
| 3. degeneration diodes 16/16 um, bump `inn` device 11 um | 1.86 | 1.86 | 1.055 |
| 3. upper diodes 12/16 um, lower 18/16 um | 1.93 | 2.11 | 1.055 |
| 3. upper diodes 18/16 um, lower 12/16 um (kept) | 2.02 | 2.09 | 1.051 |

1. The tail mirror. In weak inversion the self-cascoded tail needs about 4 phiT across it whatever its size, so resizing it moved the curve little and moved I_B's copy a lot. The tail node itself has to rise.
2. Longer input devices. At the same W/L a 4 um NMOS needs about 36 mV less Vgs than a 2 um one, because the halo raises the threshold of the shorter device (input headroom note). This lifts the tail by as much. The input device's drain, one load Vsg below VDDA, then sits closer to its source at 2 nA on fast, hot transistors at 1.08 V, and the 2 nA end there lost Gm again (2.12 LSB). The change also puts four times the gate area on `vin` and `inp`. It was not kept.
3. Wider degeneration diodes, all six (both legs and the bump). Each step of W/L lowers both diodes' Vgs in every leg. At 15/16 um the tail node at 2 uA stands at 100 mV with best-case passives, and the tail current falls by 2.6 % from 63 nA to 2 uA, against 5.0 % before. The hot corners pay with less Vds on the diodes, which lowers K there and widens the spread of the span a little. 16/16 um diodes with a narrower bump `inn` device balance the corners better (1.86 LSB), but the wider diodes widen that spread more. The 15/16 um diodes leave the bump as it was.

Wider diodes also raise the input kick at slow_cold. With all six at 15/16 um, the whole sign-off run (`.ci/run` on commit 53ba8b7) missed `input_kick_mismatch` with 0.505 LSB at slow_cold, sample 7, where the run before it had given 0.484. The nominal kick rose by about 0.015 LSB at every corner. The `kick` bench with ten samples, extracted core, at slow_cold:

| diodes, upper / lower | worst sample at slow_cold (LSB) | nominal (LSB) |
|---|---|---|
| 15/16 / 15/16 um | 0.505 | 0.086 |
| 12/16 / 18/16 um | 0.511 | 0.092 |
| 18/16 / 12/16 um (kept) | 0.4985 | 0.079 |
| 18/16 / 12/16 um, bump `inn` device 13 um | 0.497 | |
| 18/16 / 12/16 um, bump `inn` device 11 um | 0.501 | |

The lower diode's size sets most of it, so only the upper diodes were widened.

## Result

The upper degeneration diodes M6, M7 and M10 are 18/16 um, and the lower ones M25, M26 and M27 stay 12/16 um. The drawn WLR is 65,133 um2, with DRC and LVS clean. The slope reference MP4 in the bias cell went from 8.67 to 8.84 um to centre the span again.

On this cut, from the whole sign-off run on commit 11ad7af (`.ci/run` on a clean clone) and `make crossings`:
- `model_inl_slow_cold_bcs` reads 2.04 LSB, against 3.30 LSB before the repair;
- the `model` bench gives 1.32 to 2.26 LSB over the twelve crossings and the eight pairings of passives against transistors, the worst on fast transistors with worst-case passives at 85 C and 1.08 V (crossings note);
- the worst input kick over mismatch is 0.4986 LSB, at slow_cold, sample 7;
- the converter gives spans of 201, 192, 201 and 207 codes at tt, slow_cold, slow_hot and fast_hot. That sign-off run timed the converter out while other simulations loaded the machine, so these four come from `signoff sim signoff/corlex.toml converter` on the same commit.

The sign-off run before it, on the same cells, gave no value from the converter at slow_cold, the comparator's sample 7 at slow_hot and the precharge loop at tt and slow_cold, with the default sparse solver; those benches now use KLU (bench solver note).
