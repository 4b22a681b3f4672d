# WLR input headroom at the log pair's levels

The `wlr` bench now takes `vin` and `vref` from the log pair with 2 nA, 63 nA and 2 uA in the input diode, and `ibias` and `vrst` from the bias cell. The first cut, rerun this way at slow_cold, gave the loss that the converter had shown at the top of the range.

| figure (`wlr`, slow_cold) | first cut | now |
|---|---|---|
| Gm at the 63 nA level (uS) | 0.268 | 0.337 |
| Gm at the 2 uA level (uS) | 0.182 | 0.311 |
| difference current at 2 uA over I_B | 0.345 | 0.408 |
| difference current at 2 nA over I_B | -0.389 | -0.384 |

The first-cut column has 77 nA of bias and the present one 94 nA, from the bias cell of each date.

## Cause

At slow_cold the log pair puts `vref` at 0.607 V and `vin` at 0.493 V at 2 uA. The input device, the two degeneration diodes and the tail of the first cut needed 0.20, 0.18 and 0.16 V at the 63 nA level, which left the tail at 70 mV, and its upper self-cascode device at 16 mV of Vds. At the 2 uA level the `inn` side carries most of the tail, and the tail fell to 43 mV. The tail left saturation and the WLR lost a third of its Gm.

A diode probe at slow_cold showed that an sg13_lv NMOS at 30 nA needs 36 mV less Vgs at L = 4 um than at L = 2 um for the same W/L, because the halo raises the threshold of the shorter device, and about 55 mV less for each fourfold W/L.

## Fix

- Input devices 40/2 um (W/L 20, was 5).
- Bump pair equal to the input devices, the width then set by the sweep in the linearity note.
- The PMOS leg loads and their mirrors went from 10/3 to 80/3 um. With the lower stack, at fast_hot and 2 nA (`inp` 0.12 V below VDDA) the input device's drain sat only 48 mV (1.5 phiT) above its source, and the 2 nA end lost 14% of its Gm. The wider loads raise the leg node by about 50 mV. They are now 120/2 um, which leaves 80 mV (2.6 phiT) there at 1.08 V (note on the model INL at the crossings).

## Degeneration diodes and the spread of K

We first made the degeneration diodes 40/4 um. That gave the most headroom (the tail at 148 mV at the 2 uA level of slow_cold), but at the hot corners the diodes ran at only about 1.6 phiT of Vds, which took V_L/phiT from 10.7 at tt to 9.2 at fast_hot. The converter's scale goes as 1/K, so that is 17% more span at fast_hot against the 7% the plan allows.

A diode that holds 3 phiT at fast_hot needs about 0.1 V more at slow_cold, so the two ends trade against each other. We swept the diode size at every corner and read the span scale, the difference current from 2 nA to 2 uA over I_B, against tt (`wlr` for 40/4 um, the same arrangement in a sweep deck for the others):

| degeneration diode | slow_cold | slow_hot | fast_hot |
|---|---|---|---|
| 40/4 um | 0.937 | 1.062 | 1.171 |
| 12/16 um | 0.937 | 0.992 | 1.050 |
| 20/16 um | 0.941 | 1.002 | 1.068 |
| 12/12 um | 0.937 | 0.995 | 1.060 |

The 12/16 um diode (W/L 0.75) was kept then. The long channel keeps the threshold low enough for slow_cold, and the small W/L gives the hot corners their Vds. The upper diode of each stack is now 18/16 um, for the tail's headroom with best-case resistors (note on the model INL with best-case passives), and K is 10.9 / 10.7 / 10.7 / 10.7 at slow_cold, tt, slow_hot and fast_hot (`wlr`, `.ci/run` on commit 11ad7af). The slow_cold end is set by the compression near 2 uA (Gm 8% below its centre value there), so it cannot gain further without taking the hot corners out again.
