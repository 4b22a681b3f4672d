# vrst moves more with the drawn WLR

The `power` bench at tt gives a vrst move of 217 uV over a conversion with the extracted WLR, against 80 uV with the WLR's schematic (`signoff sim signoff/corlex.toml power --corner tt --schematic`), and against the project row's 120 uV. The rest of the converter is the same in both runs, and an older integrator cell swapped in gives the same 219 uV, so the difference lies in the drawn WLR.

The extra move comes from the wiring of `vrst` inside the WLR, which gates the two output cascodes and the null pair's reference device and runs beside tracks that move with every steering edge. It has not been traced to one track yet. The fix belongs in the layout (a shielded `vrst` track, or one routed away from `out` and the leg nodes), and the row stays pending until then.
