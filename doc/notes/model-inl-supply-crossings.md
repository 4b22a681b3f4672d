# Model INL at the crossings of supply and temperature

The model's INL row held at the four signed-off corners, which pair slow transistors with 1.08 V and fast ones with 1.32 V. The specification's ranges also allow fast, hot transistors at 1.08 V and slow, cold ones at 1.32 V. The `model` bench at those two crossings (`signoff sim signoff/corlex.toml model --corner fast_hot --at vdd=1.08 --at vddd=1.08`, and slow_cold at 1.32 V) gave 3.26 and 3.03 LSB against 3. DNL, monotonicity and the span held.

The model rows ran only at the signed-off corners, and the crossings run covered the block benches but not the model, so nothing caught it. Two rows now hold the model's INL at those two crossings, and `make crossings` runs the model at all twelve crossings of process, supply and temperature (crossings note).

## Cause

A scratch copy of the `wlr` bench's transfer-curve section (log pair and WLR operating points over 51 inputs, schematic cells) was run at the twelve crossings and at tt. Its INL is taken on the continuous curve of the WLR output current against ln(Iin), scaled to a 200-code span. It reads 3.43 LSB at fast, hot and 1.08 V and 3.09 LSB at slow, cold and 1.32 V, close to the model. Codes per half decade from 2 nA up:

| conditions | 2 to 6.3 nA | 6.3 to 20 | 20 to 63 | 63 to 200 | 200 to 632 | 632 nA to 2 uA |
|---|---|---|---|---|---|---|
| ff, 1.08 V, 85 C | 30.0 | 33.8 | 33.8 | 32.9 | 33.7 | 35.9 |
| ss, 1.32 V, 0 C | 32.4 | 33.2 | 32.6 | 32.2 | 33.5 | 36.1 |
| ss, 1.08 V, 0 C | 33.4 | 34.0 | 33.1 | 32.3 | 32.9 | 34.3 |

Two bends add up.

- At 2 nA and 1.08 V on fast, hot transistors, `vin` sits 0.12 V below VDDA. The WLR's input device then had only 48 mV (1.5 phiT) between its drain, one PMOS load Vsg below VDDA, and its source, so the 2 nA end lost Gm.
- At 2 uA the input diode's moderate inversion expands the last half decade. At 1.08 V on slow, cold transistors the WLR's stack runs short of headroom near 2 uA and compresses that end by about as much, which masks the expansion. At 1.32 V the compression is gone and the expansion shows in full. The bump pair's tilt of four to one took out only part of it.

## Attempts

Worst INL of the scratch deck (LSB, 200-code span) at the crossings that bound it:

| WLR | ff, 1.08 V, 85 C | ss, 1.32 V, 0 C | tt, 1.32 V, 0 C | ss, 1.08 V, 0 C | worst of 13 |
|---|---|---|---|---|---|
| as it was: loads 80/3 um, bump 40 um on `inp` under 10 um on `inn` | 3.43 | 3.09 | 2.96 | 0.98 | 3.43 |
| bump on `inn` 7 um | 3.44 | 1.96 | 1.85 | 1.91 | 3.44 |
| bump on `inn` 7 um, loads 120/2 um | 1.92 | 1.93 | 1.82 | 1.88 | 1.93 |
| bump order swapped, `inn` 10 um, loads 120/2 um | 1.49 | 1.39 | 1.41 | 2.81 | 2.81 |
| bump order swapped, `inn` 12 um, loads 120/2 um (kept) | 1.93 | 1.98 | 2.00 | 2.18 | 2.18 |
| bump order swapped, `inn` 16 um, loads 120/2 um | 2.90 | 3.07 | 3.08 | 1.30 | 3.08 |

1. A stronger tilt. A narrower `inn` device in the bump moves its balance further to the positive side, where the diode expands, and took the top end in at every corner but fast, hot and 1.08 V. It also took the nominal `kick` at fast_hot from -0.26 to -0.44 LSB (schematic `kick` bench). At 2 nA the bump's `inp` device sat at the bottom of the series pair with its gate high, while the weaker `inn` device above it set the current, so the `inp` device was in triode under a large gate voltage and drew gate current from `vin`: 35 pA at 2 nA and fast_hot, 48 pA with the 7 um device (operating point, current in the `vd` source of the bench).
2. Wider, shorter loads. The leg loads and their mirror copies went from 80/3 to 120/2 um, which keeps their gate area and lowers their Vsg. The input device's drain now sits 80 mV (2.6 phiT) above its source at 2 nA, fast, hot and 1.08 V, and the first half decade there went from 30.0 to 31.4 codes. 160/2 um and 240/3 um do slightly better at that crossing with more area, 80/1.5 um slightly worse, and 80/6 um much worse (6.15 LSB), because the longer PMOS has the higher threshold in this kit.
3. The bump in the other order. The `inp` device now sits on top with its drain on VDDA and the `inn` device below it. At 2 nA the `inp` device is a follower in weak inversion and draws 0.1 to 0.2 pA from `vin`. At 2 uA the `inn` device takes the triode place, on the reference diode, which carries 63 nA. In this order the tilt is stronger for the same widths, so the `inn` device was widened again. 12 um balances the cold corners, whose top end still expands, against slow, cold and 1.08 V, whose top end now compresses.

## Result

We kept the third attempt: loads and mirror copies 120/2 um (booster loads 12/2 um), bump `inp` device 40/2 um on top, `inn` device 12/2 um below it. The change lowered the span by about 0.8 % at every corner (`scale` bench with ten samples, schematic), so the slope reference MP4 in the bias cell went from 8.74 to 8.67 um to keep it centred. The drawn WLR has the loads in two rows of 24 fingers and the 12 um finger in the input row (63,712 um2).

The `model` bench at the twelve crossings (`make crossings`) gave 1.31 to 2.19 LSB on that cut, and 2.03 and 2.04 LSB at the two crossings of the new rows. Slow, cold and 1.08 V, the signed-off slow_cold corner, went from 0.97 to 2.19 LSB, since its top end now bends the other way. The stretch goal of 1.5 LSB is missed at eight of the twelve crossings.

With the bump's gate current gone, the nominal `kick` at fast_hot went from -0.21 to -0.09 LSB, and the `input_kick_mismatch` row's ten samples at every corner from -0.54 to 0.84 LSB to -0.32 to 0.48 LSB, so that row is now met (whole sign-off runs before and after, extracted core; precharge kick note).

The upper degeneration diodes have since gone from 12/16 to 18/16 um and MP4 to 8.84 um, for the tail headroom with best-case passives (note on the model INL with best-case passives).
