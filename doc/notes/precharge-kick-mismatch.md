# Input kick over mismatch

The precharge buffer drives `inp` to the level of `vin` for 1.6 us, and when `sel_in` closes the WLR input takes the rest of its charge from the 2 nA diode. Whatever error the buffer leaves on `inp` therefore reaches `vin` as charge. The `input_kick` row held with nominal devices at every corner, but not with mismatch.

## Cause
We ran a scratch copy of the `kick` bench with an ideal buffer (a controlled source and the cell's own pass gate) and a fixed offset of -2, 0 and +2 mV. Every millivolt left on `inp` moves the mean `vin` error by 0.17 LSB at tt and at fast_hot. With no offset at all the kick is still +0.13 LSB at tt, +0.24 LSB at slow_cold and slow_hot, and -0.24 LSB at fast_hot. That part does not come from the buffer:

- At fast_hot 91 pA leaves `vin` through `sel_in` once it closes. About 33 pA runs through the off PMOS of `sel_ref` to `vref`, 40 pA into the gates of the WLR input, and the rest into junctions (operating point in the window state). `vin` droops through the whole window.
- At the slow corners the WLR's inner nodes are still following the step on `inp` when the window opens, and they draw charge from `vin` through the input devices.

The random part is the buffer's input offset. From the kit's mismatch model at the cell's operating point (weak inversion, about 190 nA in each side at tt):

| source | before | after |
|---|---|---|
| input pair, Vth (one sigma, pair) | 5.5 mV (1/1 um) | 1.4 mV (8/2 um) |
| mirror load, Vth times gm of load over gm of pair | 1.4 mV (6/1 um) | 0.45 mV (48/1 um) |
| second stage, divided by the first stage's gain | under 0.05 mV | under 0.05 mV |
| total | 5.7 mV | 1.5 mV |

The ten samples of the row give 6.4 mV and 1.7 mV for the spread of the precharge error, in line with the table.

## What bounds the input pair
Three limits of the cell bound the pair's gate area.

- Gate leakage. At fast_hot the gate of the input device sits 1.2 V above the substrate. Its leakage grows with the gate length and hardly with the width: 0.94 pA at 1/1 um, 1.0 pA at 4/1 um, 2.3 pA at 2/2 um and 6.6 pA at 1/4 um (operating point at fast_hot, auto-zero state). With `pre` open during the window the `kick` bench reads about two thirds of that, so one finger of 2 um length is the longest that keeps the `precharge_leakage` row under 2 pA. An 8/8 um pair drew 18 pA in the window.
- Drain headroom. At 2 nA and fast_hot `vin` is only 0.12 V below VDDA, and the pair's drains sit one load Vsg below VDDA. The pair keeps its drain voltage only if its Vgs is nearly as large as the load's Vsg, so a wider pair needs a wider load. An 8/1.5 um pair with the 6/1 um load had 65 mV across it against the 130 mV it needs.
- Capacitance on `vin`. A buffer input of 80 fF (an 8/8 um pair) takes the `vin` error after the step from 2 uA to 2 nA from -0.24 to -0.37 LSB at slow_hot (scratch deck of the step alone), against 0.5 LSB.

## Fix
The pair is 8/2 um in one finger, and the load is 48/1 um in eight fingers, whose low Vsg leaves the pair about 0.15 V of drain at fast_hot. The output device follows the load at twice its size. The wider load moves the mirror pole down to a few megahertz, so the Miller capacitor grew from 0.2 to 0.86 pF and its zero resistor from 50 to 60 um of rhigh (loop note). The bias currents are unchanged (120 nA from `ibias_pre`, 0.94 uA in all at tt).

| device | before | after |
|---|---|---|
| M1, M2 input pair | 1/1 um | 8/2 um |
| M3, M4 mirror | 6/1 um | 48/1 um, 8 fingers |
| M7 output | 12/1 um | 96/1 um, 16 fingers |
| C1 Miller | 11.5 x 11.5 um | 24 x 24 um |
| R1 zero | 50 um rhigh | 60 um rhigh |

The nominal systematic offset fell from -0.28 to -0.43 mV to -0.10 to -0.15 mV, since the pair now runs well clear of its saturation edge at fast_hot.

The buffer adds 22 fF to `vin` (1.9 fF before, AC at 10 kHz in a scratch deck), which brings the whole node to about 690 fF with the bench source. The `converter` bench with the new cell gives:

| figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| `vin` error after the step from 2 uA to 2 nA (LSB) | -0.10 | -0.05 | -0.27 | -0.25 |
| the same with the former cell, last whole sign-off run (LSB) | -0.09 | -0.04 | -0.24 | -0.22 |
| codes at 2 nA / 63 nA / 2 uA | 29 / 128 / 229 | 34 / 128 / 222 | 28 / 128 / 229 | 24 / 128 / 236 |
| input current error before the window (%) | 0.004 | 0.003 | 0.001 | 0.019 |

The codes are those of the former cell. The `model` bench at tt (DNL 0.22 LSB, INL 2.22 LSB), the `power` bench (10.0 uW, `vrst` move 81.1 uV) the `null_settle` bench at every corner (0.024 LSB at slow_cold) and the `residual` bench with nominal devices (0.003 and 0.023 LSB at slow_cold and slow_hot) give about the figures they gave before. The `residual` bench was not run with its ten samples.

## Results
`kick` bench, ten samples with the row's seeds (1 to 10), extracted core, old cell against new cell:

| corner | kick before (LSB) | kick after (LSB) | nominal after (LSB) |
|---|---|---|---|
| tt | -1.21 to 2.53 | -0.24 to 0.69 | 0.10 |
| slow_cold | -1.11 to 2.68 | -0.14 to 0.81 | 0.21 |
| slow_hot | -1.08 to 2.43 | -0.11 to 0.75 | 0.21 |
| fast_hot | -1.67 to 2.10 | -0.58 to 0.28 | -0.26 |

22 of the 40 samples fell outside 0.5 LSB before and 8 after. With seed 11, where the fast_hot stop showed (stop note), the old cell gave -1.46 to 0.17 LSB at fast_hot over eight samples, one of which stopped, and -0.93 to 1.17 LSB at slow_cold. The new cell gives -0.65 to -0.04 LSB at fast_hot and -0.14 to 0.39 LSB at slow_cold over ten samples, one outside 0.5 LSB. The buffer's input leakage reads 1.21 pA at fast_hot with nominal devices and 1.0 to 1.4 pA over the samples (0.64 pA before).

The `input_kick_mismatch` row stays open. With the ±0.24 LSB that the other cells leave at the corners, every sample holds only if the buffer's error stays within about 1.5 mV, which asks for a spread of about 0.6 mV. Within the leakage and headroom bounds above the pair cannot reach that at the present current. Doubling the pair's current would allow twice its width at the same Vgs and take the spread to about 1.0 mV. The rest must come from the leakage into `inp` at fast_hot (the `sel_ref` PMOS and the WLR input) and from a longer settling of the WLR's inner nodes before the window.

## Second attempt: twice the current and twice the pair
Following the bound above, a scratch copy of the netlists took `ibias_pre` to twice its current (MP11 16/16 um, two fingers) and the pair to 16/2 um in two fingers, with the load as it is. `signoff sim` of the `kick` bench with ten samples (seeds 1 to 10, schematic core) gives:

| corner | kick (LSB) | nominal kick (LSB) | buffer input leakage (pA) |
|---|---|---|---|
| tt | -0.12 to 0.50 | 0.13 | 0.55 to 0.79 |
| fast_hot | -0.50 to 0.11 | -0.21 | 1.92 to 2.57 |

Two of twenty samples still lie just outside 0.5 LSB (0.505 at tt, -0.502 at fast_hot), and the wider pair's gate draws 1.9 to 2.6 pA from `vin` at fast_hot, which would break the `precharge_leakage` row (at most 2 pA). The change was therefore not kept. The spread falls as expected (sigma 0.18 LSB against about 0.29), so what remains is the systematic part that the other cells leave (+0.2 LSB at the slow corners, -0.24 at fast_hot), which the next attempt must take out at its source (the `sel_ref` PMOS leakage into `inp`, and the WLR's inner nodes still settling when the window opens).

## Third attempt: the gate current of the WLR's bump
The 40 pA that left `vin` into the WLR at fast_hot came from the bump pair. Its `inp` device sat at the bottom of the series pair, so at 2 nA, with its gate high and the `inn` device above it setting the current, it ran in triode under a large gate voltage. With the `inp` device moved to the top of the pair, where it is a weakly inverted follower at 2 nA, it draws 0.1 to 0.2 pA (note on the model INL at the crossings, which made that change for the INL). The buffer is as in the first attempt.

`kick` bench with the row's ten samples (seeds 1 to 10), extracted core (`signoff sim signoff/corlex.toml kick`):

| corner | kick (LSB) | nominal kick (LSB) | buffer input current, nominal (pA) |
|---|---|---|---|
| tt | -0.21 to 0.41 | 0.02 | 0.42 |
| slow_cold | -0.19 to 0.48 | 0.07 | 0.23 |
| slow_hot | -0.17 to 0.42 | 0.06 | 0.31 |
| fast_hot | -0.32 to 0.23 | -0.09 | 1.59 |

Every one of the 40 samples now holds within 0.5 LSB, and the `input_kick_mismatch` row is met, with 0.016 LSB to spare at slow_cold. The buffer's input current at fast_hot rose from 1.2 to 1.6 pA, still under the 2 pA row; we have not traced why the WLR's change moves it.
