# WLR layout, first draft

Four problems were found in the drafts of `layout/wlr.tcl`. The kit's DRC deck found nothing in any of them.

| problem | figure | cause | fix |
|---|---|---|---|
| R1 missing in LVS | `signoff extract signoff/core.toml wlr`: rhigh 0 in the layout, 1 in the schematic, and `nsrc_n`, `nsrc_p` unmatched | Magic writes the rhigh segments without EXTBlock (111/0) and nSD (7/0), and without EXTBlock the poly is no resistor | `layout/rhigh_marks.py` adds both layers 0.18 um around each rhigh's poly after Magic has written the GDS, and `make layout` runs it |
| inputs loaded unequally | extracted wiring of `inp` 37.82 fF (26.35 fF to `vssa`) against 35.68 fF (24.04 fF) for `inn` | the input gate band listed `vssa` three times to put a shield on each side of both inputs, but the script kept one track for each net and band, so only the track under `inp` was drawn | shield tracks are now their own entries, each on the row's supply and the whole row long; `inp` and `inn` are then 40.62 and 41.85 fF, the rest coming from the longer gate stubs of `inn`, which reach the outer track |
| inputs still 3% apart | 40.62 fF on `inp` against 41.85 fF on `inn` | each input had all eight of its gate stubs to one track, so `inn`'s were 1.8 um longer and crossed two more tracks | the inputs swap tracks at the middle of the row; 41.54 and 41.71 fF |
| `vdda` shorted to `vssa` | `signoff extract signoff/core.toml wlr` after the input crossover was added | the crossover's loop variable overwrote the script's running row position, so R1 was drawn over the input row (Magic reported 282 problems when writing the GDS) | the loop variable was renamed |

The shield on the `naz` track was a single `vssa` entry in its band and was drawn as intended in every draft (`naz` 10.53 fF, of which 9.99 fF to `vssa`).
