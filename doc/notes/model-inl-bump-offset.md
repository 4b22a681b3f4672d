# Model INL and the bump offset

The first run of the `model` bench (extracted core, tt) gave an INL of 4.77 LSB over the 1024-point ramp, against the specification's 3 LSB. DNL was 0.22 LSB and the span 200 codes. The model's seven codes (32, 65, 97, 128, 161, 195, 232) are the ones that `make transfer` gives on transistors at tt, so the bow is the circuit's and not the model's.

The steps grow from the low end to the top. Two parts add up:
- the input diode's moderate inversion at 2 uA, which puts its Vsg 5.7 codes above the log line there (`logpair` bench, tt), about 3.6 codes of end-point error on its own (transfer note);
- the WLR's incremental Gm, which rises by about 5 % between vd = +28 mV and +102 mV, the side where `inp` falls (`wlr` bench curve, tt).

The plan's risks allow an even-order term in the WLR against the top-end expansion. The bump pair steals most tail current where its two gates balance. With equal devices that is at vd = 0. Making the `inp` device k times stronger than the `inn` one moves the balance to vd = +n phiT ln k, so the main pair loses Gm on the positive side, where the diode expands. The row of 16 input and bump fingers has room for any split, with dummies in the slots left over, so the drawn area stays the same.

## Attempts

INL in LSB from the `model` bench, and the `kick` row (mean `vin` error at 2 nA, limit 0.5 LSB), both with the WLR from its schematic. Blank cells were not run for that split.

| bump fingers, `inp` : `inn` | INL tt | slow_cold | slow_hot | fast_hot | kick tt | kick fast_hot |
|---|---|---|---|---|---|---|
| 4 : 4 (first cut) | 4.77 | | | | 0.005 | -0.22 |
| 6 : 2 | 3.01 | | | | | |
| 7 : 1 | 1.73 | 1.83 | 1.68 | 1.70 | -0.11 | -0.79 |
| 4 : 1 | 2.28 | 1.16 | 1.92 | 2.21 | 0.04 | -0.35 |

The 4 : 4 INL at tt reads the same from the extracted WLR. With 7 : 1 the WLR's Gm at tt is 5.7 % above its value at vd = 0 near -67 mV and 4 % below it near +100 mV.

The 7 : 1 split went into the drawn WLR first, and the whole sign-off run then missed the input kick at fast_hot: -0.78 LSB on the extracted core, against -0.19 before. The dip in `vin` as `sel_in` closes grew from 0.35 to 0.93 LSB, and the same deck with a 20 ns largest step gave the same figure, so it is the circuit. At fast_hot the kick grows from -0.22 LSB (4 : 4) to -0.35 LSB when only the `inn` device shrinks to one finger (4 : 1), and to -0.79 LSB when `inp` also takes three more fingers (7 : 1), so most of it comes with the larger device on `inp`. We did not trace the mechanism further. The 4 : 1 split keeps the first cut's `inp` device and holds both rows.

## Result

We kept 4 : 1, with three dummy fingers in the row. The split raised the model's span by 2 % at every corner (192, 204, 205 and 215 codes at slow_cold, tt, slow_hot and fast_hot), which left fast_hot on the 215-code limit. The slope reference MP4 in the bias cell was widened from 2.125 to 2.2 um to take that out.

The WLR's flatness row measures Gm against its value at vd = 0, so the tilt raises that figure on purpose. That row stays open with its figure. The INL stretch goal of 1.5 LSB is still missed.

The bump's `inp` device has since moved to the top of the pair, over one 12 um finger on `inn`, which keeps its gate current out of `vin` (note on the model INL at the crossings).
