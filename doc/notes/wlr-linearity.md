# WLR Gm flatness

The WLR uses two stacked subthreshold diodes of degeneration under each input device, and a bump pair with the same two-diode degeneration, so the bump current scales with the same exponent of gate voltage and tail voltage as the legs. With one diode the linear range was only 160 to 220 mV. With two, V_L/phiT stays between 10.7 and 10.9 at the four corners.

The row asks for the incremental Gm within 2% of its value at Vd = 0 over +/-140 mV, with `inn` on `vref` and `inp` moved about the 63 nA level of `vin`, as the log pair moves it. Three attempts are recorded. It stays open.

## Attempt 1: bump width of the first cut

The bump width (7/2 um) was chosen by a coarse sweep at tt, with the inputs at vdd - 0.3 V. At 8 um Gm peaked 7% at +60 mV and fell 10% at -140 mV.

| corner | gm_flat_pct |
|---|---|
| tt | 12.1 |
| slow_cold | 16.2 |
| slow_hot | 17.5 |
| fast_hot | 8.6 |

## Attempt 2: bump width after the wider stack

After the stack was widened for headroom (see the input headroom note), we swept the bump pair and its diodes at 20 to 64 um of width (legs 40 um) at tt, and at 32 to 48 um at every corner, at the log pair's real levels. Normalised Gm at tt, Vd in mV, with 40/4 um degeneration diodes:

| bump width | -140 | -60 | 0 | +60 | +100 | +140 | worst |
|---|---|---|---|---|---|---|---|
| 28 um | 0.81 | 1.01 | 1.00 | 1.00 | 0.92 | 0.80 | 19.8% |
| 36 um | 0.90 | 1.00 | 1.00 | 1.04 | 0.99 | 0.89 | 10.4% |
| 40 um | 0.94 | 1.01 | 1.00 | 1.05 | 1.03 | 0.94 | 5.9% |
| 44 um | 0.99 | 1.04 | 1.00 | 1.08 | 1.07 | 0.99 | 8.5% |

Below the best width the ends fall, above it the two humps at about +/-70 mV rise, and the hump on the side where `inp` falls is always the larger because the common mode drops with it. The shape leaves about +/-5% at the best width. After the diodes became 12/16 um we swept the bump pair alone (36 to 48 um) at every corner again, and 40 um still gave the lowest worst case (5.5% at tt). 40 um is kept.

## Attempt 3: the top end at fast_hot

At fast_hot the 2 nA end (Vd = -144 mV, `inp` 0.12 V below VDDA) fell to 0.82 of the centre Gm, because the input device's drain sat only 1.5 phiT above its source. Widening the PMOS leg loads from 40/3 to 80/3 um lifted that end to 0.88 and the fast_hot figure from 19.4% to 11.4%. 120/3 um made it worse again.

## Where it stands

| corner | gm_flat_pct (`wlr`) | worst point |
|---|---|---|
| tt | 5.5 | +60 to +80 mV, hump |
| slow_cold | 16.4 | +140 mV, compression |
| slow_hot | 6.2 | +80 to +100 mV, hump |
| fast_hot | 7.3 | +100 mV, hump |
| fast_hot at 1.08 V | 13.7 | -140 mV, top of the input range |

These figures are from the symmetric bump pair. The bump is now unequal, so that Gm leans against the log diode at 2 uA (model INL note), and the upper degeneration diodes are 18/16 um (note on the model INL with best-case passives). The `wlr` bench gives 10.1, 18.1, 4.6 and 7.3 % at tt, slow_cold, slow_hot and fast_hot (extracted core, whole sign-off run, `.ci/run` on commit 11ad7af).

At slow_cold the worst point lies beyond the corner's own full scale of +113 mV at 0 C, and it comes from the stack's headroom that the degeneration diodes trade against the spread of K (see the input headroom note). An ideal bump-linearized pair holds 2% only to about 0.3 V_L, so over +/-140 mV the target needs a V_L near 470 mV, which a third degeneration diode would give only at the cost of the headroom that slow_cold no longer has, or a correction of another kind (a second, wider bump pair or a multi-tanh input).
