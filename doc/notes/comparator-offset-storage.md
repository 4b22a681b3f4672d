# Comparator: output offset storage that holds through the excursion

The comparator is a PMOS-input preamplifier with a mirror load, a 0.3 pF coupling capacitor, a self-biased NMOS second stage, a PMOS third stage behind a 74 fF coupling capacitor and a PMOS output stage. In auto-zero the second and third stages are each closed on themselves, so the capacitors store the preamplifier's output offset and the trip points of both stages. The stored node `g2` must then hold for about 77 us while `vout` rises by up to 0.7 V and comes back.

## Design

- The az switch is a T-switch. The outer NMOS half faces `s2`, which swings to the rails during the hold. The middle node `mid` is driven in the hold by a replica of the second-stage input device at its current density, so the inner NMOS half sees `mid` and `g2` both near 0.32 to 0.43 V with its gate at 0 V.
- The second-stage input device is minimum length. Its threshold is about 0.2 V above a long device's, which lifts the stored level of `g2` and with it the reverse gate drive of the inner switch.
- A diode-connected 0.15/2 um NMOS from `p1` to `pa` clamps the preamplifier output while `vout` is high. `g2` then rises by at most about 0.3 V, and the inner switch and the second-stage gate stay out of the range where their leakage grows.
- A PMOS of twice the inner switch's width, driven by `az_b`, cancels the overlap charge of the inner switch. The remaining channel charge of the NMOS is over-compensated by a small amount, so the residue moves the trip late rather than early.
- The third stage stores its own trip point on `g3` behind a PMOS T-switch whose middle node is grounded outside az. The output stage copies the third stage's input device, so it switches with `s3` close to its stored level (see the note on the trip error under mismatch).

## Results

From the `comparator` bench (schematic), which runs the real bias cell, integrator, switches and a WLR stand-in of 0.97 I_P through a reference conversion of two integration clocks and then a full one of 128 clocks. The hold move is the trip error of the full conversion minus that of the reference conversion. One LSB is the measured de-integration ramp over one clock.

| corner | delay (ns) | trip error (LSB) | hold move (LSB) | excursion (mV) | supply in the hold (uA) |
|---|---|---|---|---|---|
| tt | 34.1 | -0.17 | 0.007 | 269 | 2.16 |
| slow_cold | 55.6 | -0.28 | -0.015 | 191 | 1.48 |
| slow_hot | 39.4 | -0.20 | 0.005 | 252 | 2.07 |
| fast_hot | 18.2 | -0.09 | 0.008 | 444 | 3.51 |
| fast_hot, 1.08 V | 20.1 | -0.10 | 0.016 | 424 | 3.09 |

Ten mismatch samples at tt give a trip error of -0.19 to -0.13 LSB, a delay of 25 to 38 ns and a hold move of at most 0.035 LSB.

The trip error is almost all delay (one LSB of ramp takes one clock, so 60 ns is 0.3 LSB). The first cut moved its stored level by 3.4 LSB at tt and tripped 284 mV early at fast_hot on the same bench.
