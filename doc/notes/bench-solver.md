# Bench solver: stops and an unsteady figure with the default sparse solver

## What failed

The whole sign-off run on the cut with the upper WLR degeneration diodes at 18/16 um and the slope reference MP4 at 8.84 um (`.ci/run` on commit 61519b5) gave no value from three benches, where the run on the cut before it had run them through:

| bench | where | stop |
|---|---|---|
| `converter` | slow_cold | time step too small at 456.2 us, node `xanalog.xintegrator.ipm`: the comparator's trip in the fifth conversion |
| `comparator`, mismatch | slow_hot, sample 7 | time step too small at 90.65 us, node `xbias.nb`, 0.2 us after the long conversion's trip |
| `precharge_loop` | tt and slow_cold | operating point failed (at tt with `pre` closed at 2 nA): gmin and source stepping failed, then the transient operating point |

Each stop came back when `signoff sim` ran the same bench at the same corner again.

## Cause

Read from the precharge bench at slow_hot, where the default sparse solver did converge with `pre` closed (here with `abstol = 1e-15`). Its operating point put the bias cell at `nb` 100.0 mV, `pb` 688 mV and `vrst` 407 mV, with 1 mV across the `vrst` filter resistor, which carries no DC current. The bias cell alone, with its loads, gives `nb` 107.0 mV, `pb` 677 mV and `vrst` 498 mV with either solver, and the comparator bench's initial transient solution at slow_hot holds the cell within 2 mV of that point. So the sparse solver stopped on a point that is not the circuit's: with the whole analog top around it, Newton on that solver does not always settle the bias cell's weakly held nodes. On this one cut, the closed-loop margin at 2 nA at slow_hot read 83.0 to 89.1 deg with the solver and `abstol` chosen.

We did not trace the two transient stops further than this. Both fall on the bias cell's `nb` or on the integrator's `I_P` mirror, which the bias cell feeds through `ibias_amp`, as the earlier stops recorded in the comparator and converter notes did.

## Fix

The three benches use ngspice's KLU solver (`.option klu`). Runs by hand of each stopped deck, then `signoff sim` of each bench at the four corners:

| bench | change | result |
|---|---|---|
| `precharge_loop`, tt | KLU | operating point by Newton: margins 97.5 / 81.0 deg, open / closed |
| `precharge_loop`, tt | `rshunt = 1e12` | ran, but the shunt halves the held `naz`, which the bench sets through 1 TOhm: not kept |
| `precharge_loop`, tt | `abstol = 1e-13`, `gmin = 1e-15`, `itl1 = 1000`, `abstol = 1e-14` with `vntol = 1e-7`, or 100 gmin and source steps | each stopped at an operating point |
| `comparator`, slow_hot sample 7 | KLU, `abstol = 1e-13`, `gmin = 1e-15` or `vntol = 1e-7` | each ran through, offset -0.156 LSB |
| `comparator`, slow_hot sample 7 | `rshunt = 1e12` | ran through, but the shunt moves the held level: not kept |
| `converter`, slow_cold | KLU or `gmin = 1e-15` | each ran through: span 192, code 128 at 63 nA |
| `converter`, slow_cold | `vntol = 1e-7` or `trtol = 3` | the same stop at 456.2 us |

With KLU the converter runs through at all four corners (spans 201, 192, 201 and 207 codes at tt, slow_cold, slow_hot and fast_hot), `signoff sim signoff/corlex.toml precharge_loop --corner tt,slow_cold,slow_hot,fast_hot` meets both margin rows (worst 84.7 deg open and 72.5 deg closed, at fast_hot), and the comparator with ten samples at each corner meets its four rows (worst offset over mismatch -0.237 LSB at slow_cold). The `model` bench, which runs the comparator deck, now also runs through at fast transistors with worst-case passives, 85 C and 1.08 V, where that deck had stopped on `xbias.nb` (2.26 LSB; crossings note).

The `kick` bench also takes KLU. At slow transistors, 85 C and 1.32 V (a crossing, crossings note), the sparse solver read a kick of -0.044 LSB and a buffer input current of 2.37 pA, over the 2 pA row, and with `abstol = 1e-14` 0.074 LSB and 0.41 pA. KLU read 0.048 LSB and 0.37 pA with either `abstol`. At the four corners of the sign-off, ten samples each, the worst kick over mismatch moved from 0.4985 to 0.4986 LSB (slow_cold, sample 7).

KLU is kept out of the noise benches, where it breaks `.noise`.
