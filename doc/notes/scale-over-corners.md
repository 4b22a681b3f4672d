# Span scale over the corners

The span is 128 (I_wlr(2 uA) - I_wlr(2 nA)) / I_D, where I_wlr is the WLR's difference current at the log pair's levels. With I_wlr proportional to n_p I_B / K and I_D = alpha I_B, the scale goes with n_p / (K alpha). `make span-prediction` takes I_wlr from the `wlr` bench and I_D from the `startup` bench at each corner, before the converter runs.

## Where the spread comes from

`make span-prediction` and the `integrator`, `wlr`, `logpair` and `startup` benches, schematic with the drawn core, after the slope chain was rebuilt for its ratio and matching:

| corner | n_p (logpair) | K (wlr) | alpha = I_D / I_B (startup) | predicted span | converter span |
|---|---|---|---|---|---|
| tt | 1.325 | 11.37 | 0.528 | 204.8 | see the README |
| slow_cold | 1.307 | 11.85 | 0.531 | 191.0 | |
| slow_hot | 1.327 | 11.40 | 0.533 | 203.3 | |
| fast_hot | 1.351 | 10.90 | 0.488 | 233.3 | |

Against tt, n_p / K alone puts slow_cold at -5.4 % and fast_hot at +6.4 %. That spread (1.125 between the two ends) would fit the 185 to 215 window (1.162) with alpha centred. Alpha, which should be a ratio of geometries, falls by 7.4 % at fast_hot and adds the rest: 233 codes there.

## Attempt 1: find the alpha loss at fast_hot

Before the slope chain was rebuilt, alpha was 0.538 at tt and 0.533 at fast_hot on the `startup` bench, and the converter still read 224 codes at fast_hot (205 at tt, 192 at slow_cold). A probe of the WLR's charge into `vsum` in the converter at 2 uA (2.133 pC at fast_hot, 1.356 pC at tt over the window) matched the `wlr` bench's difference current within 0.3 %, so the WLR does what its bench says. The de-integration slope of `vout - vsum` showed I_D about 4 % lower in the converter than on the `startup` bench at fast_hot. That I_D came from a cell in the middle of its rework, so the comparison does not stand for the present cell.

The rebuilt slope chain sets I_P from `ibias_slope` through a single 6/75 um diode segment against units of eight such segments in series. The stack carries slightly less than an eighth of the diode's current at fast_hot, which takes 5 % off alpha there (slope alpha-chain note).

## Attempt 2: a gate diode of eight slope units

The single 6/75 um diode MG0 was replaced by eight slope units in parallel (eight series segments of 48/75 um with eight fingers), so that the diode and I_P are the same device at the same current density. The ratio of the drain currents then held, but alpha fell further at fast_hot, because the gate line `nsg` draws a gate current that grows with its area and with temperature, and that current is taken from the boost current before the diode sees it (slope gate-current note).

| figure (`startup` bench) | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| alpha, single-segment diode | 0.528 | 0.531 | 0.533 | 0.488 |
| alpha, diode of eight units | 0.518 | 0.529 | 0.526 | 0.452 |
| id_settle_us, diode of eight units | 407 | 395 | 470 | 385 |

The eight-unit diode adds 28,800 um2 to the line, so the line settles at 470 us (slow_hot) against 424 us, and the `integrator` bench found no end of de-integration at fast_hot, nominal and in nine of ten samples. A follower that supplies the line's gate current from VDDA restored alpha on an operating-point run (I_P / `ibias_slope` 0.499 at tt, 0.491 at fast_hot) but fell into a limit cycle on the `startup` bench at every corner. The cell was returned to the single-segment diode, so the table at the top still holds.

## Attempt 3: a thick-oxide gate line

The loss is gate current through thin oxide, so the slope units, the gate diode MG0 and the error-pair tail MT0 are now thick-oxide NMOS (`sg13_hv_nmos`), which draws no measurable gate current at fast_hot. A unit is eight 20/25 um segments in series, and MG0 is one such segment, so the diode is still one segment at eight unit currents. The line sits higher (0.59 V at fast_hot, 0.71 V at slow_cold), so the boost mirror's output cascode MB5 is gone. The PMOS output MB4 then runs at 0.37 V of drain voltage at slow_cold against the 0.40 V of its diode, and the ratio holds without it (slope gate-current note).

| figure (`startup` bench) | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| alpha, thin-oxide line | 0.528 | 0.531 | 0.533 | 0.488 |
| alpha, thick-oxide line, MP4 2.15 um | 0.547 | 0.545 | 0.546 | 0.546 |
| predicted span (`make span-prediction` figures) | 197.6 | 186.2 | 198.6 | 208.8 |

Alpha now moves by 0.4 % over the corners, and the predicted spread (slow_cold -5.8 %, fast_hot +5.7 % of tt) is the one that n_p / K gives. The slope reference copy MP4 in the bias cell was then narrowed from 2.15 to 2.125 um to centre it, which raises every span by about 1.2 %.

| figure, final cell | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| alpha (`startup` bench) | 0.541 | 0.539 | 0.540 | 0.540 |
| id_settle_us (`startup` bench) | 186 | 260 | 222 | 133 |
| codes 2 nA / 63 nA / 2 uA (`converter` bench, drawn core) | 32 / 128 / 232 | 37 / 128 / 225 | 31 / 128 / 232 | 28 / 128 / 239 |
| span (`converter` bench, drawn core) | 200 | 188 | 201 | 211 |

The span now holds 185 to 215 at every corner with about 1.7 % to spare at each end. The stretch goal (192 to 208) is still missed at slow_cold and fast_hot, because the two ends lie 12 % apart (n_p / K) against the 8.3 % that the goal allows.

## Later: the WLR's tail mirror

The scale matching note found that part of this spread was never n_p / K. The WLR's self-cascode tail carried 1.089 times I_B at fast_hot and 0.985 at slow_cold, because the `ibias` gate sat at only 0.105 V at fast_hot. With its lower half at W/L 1/6 the tail ratio holds within 1.6 % of tt, the spread between slow_cold and fast_hot falls from 1.121 to 1.075 (`scale` bench), and the span is centred inside the stretch goal on the `scale` bench.
