# Transfer at seven inputs

`make transfer` runs the whole converter (extracted core, every other block from its schematic, the sequencer in d_cosim) at seven log-spaced inputs in rising order, each change landing as `window` falls, after four settling conversions at 2 nA. It runs at tt, slow_cold and fast_hot, and at the two crossings that bound the INL, fast and hot with both supplies at 1.08 V and slow and cold with both at 1.32 V. The end-point INL is taken against the straight line through the codes at 2 nA and 2 uA, which is linear in ln(Iin). The table is from that run on the cells of this tree.

| input | tt | slow_cold | fast_hot | fast_hot, 1.08 V | slow_cold, 1.32 V |
|---|---|---|---|---|---|
| 2 nA | 26 | 30 | 25 | 25 | 27 |
| 6.3 nA | 60 | 62 | 58 | 58 | 60 |
| 20 nA | 94 | 96 | 93 | 93 | 95 |
| 63 nA | 128 | 128 | 128 | 128 | 128 |
| 200 nA | 161 | 159 | 162 | 162 | 161 |
| 632 nA | 194 | 190 | 196 | 196 | 193 |
| 2 uA | 229 | 222 | 232 | 233 | 229 |
| span | 203 | 192 | 207 | 208 | 202 |
| end-point INL (LSB) | 1.2 | 2.0 | 1.5 | 2.3 | 2.3 |

The end-point INL of the seven codes is within the 3 LSB of the specification's INL row in every column, and so is the model's INL over its 1024-point ramp at the same conditions (crossings note). Seven whole codes resolve the INL only to about 0.5 LSB, so the model's figure is the finer one.

What remains is a bow that changes sign with the conditions. At 2 uA the input diode leaves weak inversion (inversion coefficient 0.27 at tt on the `logpair` bench), which raises its Vsg about 5.7 codes above the log line there, and the WLR's bump pair, tilted towards positive vd, takes most of that out. On slow, cold transistors at 1.08 V the WLR's stack also runs short of headroom near 2 uA, so the top end there bends the other way (slow_cold column).

`make datasheet-plots` puts the tt, slow_cold and fast_hot codes on the datasheet's transfer plot.
