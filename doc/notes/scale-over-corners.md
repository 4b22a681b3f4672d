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

## Next

- Make the diode of the slope chain from the same eight-segment units as I_P and I_D, so that the ratio is one of identical devices at every corner, and make the WLR tail copy and the slope reference copies in the bias cell of one unit geometry.
- Then centre alpha at tt and check slow_cold (about -5.4 %) against fast_hot (about +6.4 %) on the converter.

The `span` row stays pending with its figures until then.
