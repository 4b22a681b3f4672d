# Drawn WLR

The WLR with C_AZ is drawn by `layout/wlr.tcl`, a Magic script on the kit's own `sg13_lv_nmos`, `sg13_lv_pmos`, `rhigh` and `cap_cmim` generators, and `make layout` writes `build/layout/wlr.gds`. Magic leaves the rhigh's EXTBlock and nSD out of the GDS, so `layout/rhigh_marks.py` adds them afterwards (0.18 um around the resistor poly, as the kit's own output rules draw them). The cell is 236.9 x 275.0 um (65,133 um2).

![Drawn WLR](../layout/wlr.png)

## Devices

Every schematic finger is one generated single-finger device of the schematic's finger width (W/ng), and LVS merges the parallel fingers back into the schematic's device. R1 is forty rhigh segments of 0.5 x 25 um in series, and C_AZ is one 25.8 x 25.8 um cap_cmim, as in the schematic.

| group | drawn as |
|---|---|
| input pair XM4, XM5 and the bump's `inp` device XM8 | 4 fingers each of 10/2 um |
| the bump's `inn` device XM9 | one 12/2 um finger |
| PMOS loads XM11, XM12 and mirror copies XM13, XM15 | 12 fingers each of 10/2 um |
| upper degeneration diodes XM6, XM7, XM10 | one 18/16 um device each |
| lower degeneration diodes XM25, XM26, XM27 | one 12/16 um device each |
| all other MOS | one device each, schematic size |

## Placement

Rows stand one above the other, gates vertical, with the gate contact at the top of each device. From top to bottom:

| row | order, left to right | well |
|---|---|---|
| loads, upper | dummy, A B C D D C B A B A D C C D A B A B C D D C B A, dummy | n-well |
| loads, lower | dummy, B A D C C D A B A B C D D C B A B A D C C D A B, dummy | n-well |
| cascodes | dummy, XM14, XM28, XM29, XM16, dummy | n-well |
| inputs | dummy, A B E C C D B A B A E C C E A B, dummy | substrate |
| diodes, upper | dummy, XM6, XM10, XM7, dummy | substrate |
| diodes, lower | dummy, XM26, XM27, XM25, dummy | substrate |
| mirrors | XM3, XM22, XM1, XM2, XM23, XM24 | substrate |
| output | XM17, XM18, XM19, XM30, XM32, XM21, XM20, XM31, then C_AZ | substrate |
| R1 | forty segments | substrate |

In the load rows A to D are XM11, XM12, XM13 and XM15, and in the input row XM4, XM5, XM8 and XM9, with E a dummy. Each of these rows has every device's centroid at the middle of the row, but for the bump's single `inn` finger next to it, and the two load rows carry six fingers of each device, so the loads also share one centroid in y. The three stacks of degeneration diodes take opposite corners (XM6 with XM25, XM7 with XM26) or the middle column (XM10 with XM27) of the two diode rows, so their centroids coincide. The matched rows and the cascode row have a dummy at each end, the size of the matched fingers where there are any, with every terminal on the row's supply, and LVS drops them. The null pair XM21 (`vrst`) and XM20 (`naz`) stand side by side at the end of the output row nearest C_AZ.

Every row sits inside its own tap ring, p+ on `vssa` in the substrate and n+ on `vdda` in the one n-well over the three PMOS rows.

## Wiring

Gates rise on Metal2 to horizontal Metal3 tracks in a band above their row, and sources and drains fall on Metal2 to a band below it. A net with tracks in more than one band also has a vertical Metal4 column at the left of the array (21 columns, and two `vssa` shield columns), joined to each of its tracks by a Via3. The `vrst` column has a `vssa` column on each side over its whole length (vrst coupling note). No Metal5 or TopMetal1 crosses a device.

- `inp` and `inn` share two gate tracks above the input row, each between two `vssa` tracks. Over the left half of the row `inp` takes the near track and `inn` the far one, and between the eighth and ninth fingers they change places (`inn` on Metal2, `inp` over it on Metal4). Both inputs therefore have four short and four long gate stubs and the same neighbours. The row's other nets are on its source and drain band below.
- `naz` runs on one track from the gates of XM20 and XM31 to a via stack between the output row and C_AZ, and on TopMetal1 from there onto the top plate. The track lies between the output row's tap ring and a `vssa` shield track, which also carries the Metal5 tab of the bottom plate.
- The ports are labelled in the top cell, on Metal4 on their column (`vdda`, `vssa`, `out`, `vrst`, `ibias`) or on Metal3 at the left end of their only track (`inp`, `inn`, `naz`).

The extracted wiring capacitance is 1,197 fF in all. On the three nets that the converter cares most about:

| net | total | to vssa | to the other input | largest other |
|---|---|---|---|---|
| inp | 41.54 fF | 31.29 fF | 1.23 fF | 2.25 fF (each of leg_p, src_p, bump_mid, bump_src) |
| inn | 41.71 fF | 31.47 fF | 1.23 fF | 2.25 fF (each of leg_n, src_n, bump_mid, vdda) |
| naz | 10.21 fF | 9.66 fF | | 0.25 fF (nsrc_n) |

The 0.17 fF left between the inputs is the difference between the two crossover paths. The extracted C on `naz` (`cnaz_pf` of the `wlr` bench) is 9.6 fF above the schematic's at tt.

## Results

`wlr` bench on the extracted WLR (`signoff sim signoff/corlex.toml wlr`, where the WLR has its layout), with the schematic's figure in brackets (`--schematic`). The bias cell and the switches are schematics in both. The core configuration holds its own row on the drawn cells alone (`core_null_gain`).

| corner | Gm (uS) | V_L (mV) | gout (nS) | g_null (uS) | null gain | C on naz (pF) | hold (uV) | Gm flatness (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.4085 (0.4085) | 294.1 (294.1) | 0.0331 (0.0335) | 0.1685 (0.1689) | 5095 (5046) | 1.027 (1.017) | 11.7 (16.3) | 5.52 (5.52) |
| slow_cold | 0.3369 (0.3370) | 279.0 (278.9) | 0.0219 (0.0220) | 0.1193 (0.1196) | 5453 (5445) | 1.126 (1.117) | 0.8 (1.1) | 16.37 (16.38) |
| slow_hot | 0.3522 (0.3521) | 351.6 (351.7) | 0.0666 (0.0668) | 0.1489 (0.1492) | 2234 (2234) | 1.127 (1.117) | 20.8 (21.8) | 6.23 (6.21) |
| fast_hot | 0.5309 (0.5309) | 336.5 (336.5) | 0.1451 (0.1486) | 0.2609 (0.2618) | 1798 (1763) | 0.928 (0.918) | 216.8 (291.6) | 7.33 (7.34) |
| fast_hot, 1.08 V | 0.5088 (0.5087) | 336.9 (337.0) | 0.1488 (0.1520) | 0.2520 (0.2528) | 1693 (1663) | 0.928 (0.918) | 97.2 (125.6) | 13.75 (13.74) |

The drawing moves Gm and V_L by less than 0.1%. The output conductance is up to 2.4% lower on the extracted netlist (fast_hot). Its devices differ from the schematic's in `pre_layout=0` and, where a device is split into fingers, in the larger junction areas of fingers that share no source or drain; we have not separated the two. The 10 fF on `naz` lengthens the null-loop time constant by about 1%. The hold figure is 5 to 28% lower drawn than on the schematic; we have not traced which device's leakage or charge makes the difference, and both are far inside the 650 uV row.

The core configuration holds the row `wlr_drawn_null_gain` (null gain at least 400) on the extracted WLR. It needs the output cascodes, the regulated sink and the null pair wired as drawn, so a crossed or missing connection in any of them moves it.
