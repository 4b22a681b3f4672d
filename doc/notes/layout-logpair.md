# Drawn log pair

The log pair is drawn by `layout/logpair.tcl`, a Magic script on the kit's own `sg13_lv_pmos` generator, and `make layout` writes `build/layout/logpair.gds`. Every segment is one generated device of W = 40 um, L = 0.5 um and a single finger, the same device as in the schematic.

![Drawn log pair](../layout/logpair.png)

## Placement

The six devices stand in one row at a pitch of 2 um, gates vertical:

| slot | 0 | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|
| device | dummy | XM1 | XM3 | XM4 | XM2 | dummy |
| diode | | input, upper | reference, upper | reference, lower | input, lower | |

Each diode has its two segments at slots 1 and 4 or 2 and 3, so both stacks have their centroid at the middle of the row and a linear gradient cancels as long as the two segments of a stack weigh equally, which they do in weak inversion. The dummies have gate, source and drain joined on Metal1 and their source and drain strips on `vdda`, so LVS drops them. One n-well covers the row, with an n+ tap strip of 39 um at each end on `vdda`. No p+ diffusion lies more than about 7 um from a tap.

## Wiring

The generator puts Via1 and Metal2 along every source and drain strip. Horizontal Metal3 tracks cross the whole row for `vin`, `vin_mid`, `vdda`, `vref_mid` and `vref`, and each strip drops a Via2 onto its own track. The input gates go up to a gate track above the row and the reference gates down to one below it, and each gate track meets its diode's drain track at both ends of the row. The layout is therefore mirrored top to bottom between the two diodes, and every track spans the same length.

Source and drain sides were chosen so that `vin` and `vref` each lie beside one `vdda` strip and `vin_mid` lies beside `vref_mid`. The extracted wiring then loads both inputs alike:

| net | to vdda | to substrate | to own mid node |
|---|---|---|---|
| vin | 10.70 fF | 1.56 fF | 7.35 fF |
| vref | 10.60 fF | 1.53 fF | 7.35 fF |

The cell is 742.6 um2 and carries 66.9 fF of wiring capacitance in all. The ports `vdda`, `vin` and `vref` are labelled on Metal3 at the left end.

## Results

`logpair` bench at every corner, extracted netlist (`signoff sim signoff/core.toml logpair`):

| corner | Vsg 2 nA | Vsd 2 nA (phiT) | Vsg 2 uA | n_p | span (phiT) | error 2 nA (codes) | error 2 uA (codes) |
|---|---|---|---|---|---|---|---|
| tt | 276.15 mV | 10.68 | 517.22 mV | 1.325 | 9.32 | +0.23 | +5.75 |
| slow_cold | 368.17 mV | 15.64 | 586.59 mV | 1.307 | 9.28 | +0.52 | +6.57 |
| slow_hot | 236.66 mV | 7.67 | 523.80 mV | 1.327 | 9.30 | -0.70 | +4.60 |
| fast_hot | 128.29 mV | 4.16 | 417.40 mV | 1.351 | 9.37 | -0.40 | +4.18 |

The same bench on the schematic (`--schematic`) differs by at most 0.15 mV in Vsg, at 2 nA and fast_hot (128.14 mV, 4.15 phiT, error -0.47 and +4.16 codes). The extracted devices carry the same junction areas and perimeters as those that the model wrapper computes, and differ from the schematic's only in `pre_layout=0`, which takes the model's estimated overlap and charge lengths out. Fast_hot at 1.08 V and slow_cold at 1.32 V give the same figures as their own corners, because the diodes hang from VDDA and the bench source is calibrated against it.

The core configuration holds the row `logpair_headroom` (Vsd at 2 nA at least 3 phiT) on the extracted netlist. A missing tap, a split finger or a changed length moves it. The planted layout fault crosses one gate of the reference stack onto the input diode, and LVS reports that `vin` has one gate too many and `vref` one too few.
