# vrst moves more with the drawn WLR

## What failed

The `power` bench at tt gave a `vrst` move of 217 uV over a conversion with the extracted WLR, against 80 uV with the WLR's schematic (`--schematic`) and the 120 uV limit of the `vrst_move` row. The rest of the converter was the same in both runs, so the difference lay in the drawn WLR.

## Cause

`vrst` gates the two output cascodes in the cascode row and the null pair's reference device in the output row, and the two gate tracks are joined by a Metal4 column left of the array. The column order put that column between the columns of `out` and `boost`, 0.5 um from each over about 120 um. The extracted netlist (`signoff extract signoff/core.toml wlr`) gives 12.0 fF from `vrst` to `out` and 11.9 fF to `boost`, against 6.0 fF to `vssa`. The gate tracks add 2.4 fF to `sink_mirror` and 1.7 fF to `leg_p`, their neighbours in the output and cascode gate bands.

A scratch copy of the `power` bench that also saves `gm_out` shows the coupling at work. `out` steps by -18.5 mV at the end of integration and by +12.4 mV at the comparator trip, and `vrst` follows with -134 uV and +87 uV. That ratio fits 12 fF against about 1.7 pF on `vrst`. `boost` moves by less than 1 mV, so its 11.9 fF costs little.

## Fix

Two `vssa` columns now flank the `vrst` column over its whole length, and every `vssa` track of the array reaches both through a Via3. In the output row's gate band the `vrst` track lies between two `vssa` tracks, and in the cascode row's gate band a `vdda` track separates it from `leg_p`. The cell grows to 112.8 x 238.2 um (26,863 um2) and its extracted wiring to 1,197 fF.

| coupling of `vrst` | before | after |
|---|---|---|
| to `out` | 12.02 fF | 0.30 fF |
| to `boost` | 11.87 fF | 0.07 fF |
| to `sink_mirror` | 2.42 fF | 0.05 fF |
| to `leg_p` | 1.73 fF | 0.39 fF |
| to every net but the supplies | 31.91 fF | 3.29 fF |
| to `vssa` | 5.99 fF | 38.92 fF |

With the shields the kicks at the end of integration and at the trip fall to +46 uV and -24 uV on the scratch bench, and `boost` and `out` each gain about 14 fF to `vssa`. The `wlr` bench at tt is unchanged on the new extraction (Gm 0.4085 uS, output conductance 0.0331 nS, null gain 5095, 1.027 pF on `naz`, hold 11.7 uV).

## Attempts

| attempt | change | `vrst` to moving nets | `vrst` move (`power`, tt) |
|---|---|---|---|
| drawn before | `vrst` column between `out` and `boost` | 31.91 fF | 217 uV (222 uV on the scratch bench with the present cells) |
| 1 | `vssa` columns each side of the `vrst` column, supply tracks beside its gate tracks | 3.29 fF | 78.7 uV |

The drawn figure is now below the schematic's 80 uV, and `signoff run signoff/core.toml` passes on this layout.
