# Comparator: output offset storage that holds through the excursion

The comparator is a PMOS-input preamplifier with a mirror load, a 0.3 pF coupling capacitor, two identical self-biased NMOS gain stages and an output inverter. In auto-zero the second stage is closed on itself, so the capacitor stores the preamplifier's output offset and the second stage's trip point. The stored node `g2` must then hold for about 77 us while `vout` rises by up to 0.7 V and comes back.

## Design

- The az switch is a T-switch. The outer NMOS half faces `s2`, which swings to the rails during the hold. The middle node `mid` is driven in the hold by a replica of the second-stage input device at its current density, so the inner NMOS half sees `mid` and `g2` both near 0.32 to 0.43 V with its gate at 0 V.
- The second-stage input device is minimum length. Its threshold is about 0.2 V above a long device's, which lifts the stored level of `g2` and with it the reverse gate drive of the inner switch.
- A diode-connected 0.15/2 um NMOS from `p1` to `pa` clamps the preamplifier output while `vout` is high. `g2` then rises by at most about 0.3 V, and the inner switch and the second-stage gate stay out of the range where their leakage grows.
- A PMOS of twice the inner switch's width, driven by `az_b`, cancels the overlap charge of the inner switch. The remaining channel charge of the NMOS is over-compensated by a small amount, so the residue moves the trip late rather than early.
- The third stage is an exact copy of the second, so it sits at its own trip point when the second stage is at its stored level.

## Results

From the `comparator` bench (schematic), which runs the real bias cell, integrator, switches and a WLR stand-in of 0.97 I_P through a reference conversion of two integration clocks and then a full one of 128 clocks. The hold move is the trip error of the full conversion minus that of the reference conversion. One LSB is the measured de-integration ramp over one clock.

| corner | delay (ns) | trip error (LSB) | hold move (LSB) | excursion (mV) | supply in the hold (uA) |
|---|---|---|---|---|---|
| tt | 31.8 | -0.16 | 0.006 | 267 | 1.87 |
| slow_cold | 53.4 | -0.27 | -0.015 | 191 | 1.28 |
| slow_hot | 38.4 | -0.19 | -0.001 | 251 | 1.79 |
| fast_hot | 17.4 | -0.09 | -0.002 | 434 | 3.06 |
| fast_hot, 1.08 V | 20.2 | -0.10 | 0.002 | 416 | 2.69 |

Ten mismatch samples at tt give a trip error of -0.28 to -0.05 LSB (sigma 0.07 LSB), a delay of 10 to 55 ns and a hold move of at most 0.016 LSB. In one sample the output inverter draws 6.2 uA during auto-zero, where its input sits near its threshold.

The trip error is almost all delay (one LSB of ramp takes one clock, so 60 ns is 0.3 LSB). The first cut moved its stored level by 3.4 LSB at tt and tripped 284 mV early at fast_hot on the same bench.
