# Transfer at seven inputs

`make transfer` runs the whole converter (extracted core, every other block from its schematic, the sequencer in d_cosim) at seven log-spaced inputs in rising order, each change landing as `window` falls, after four settling conversions at 2 nA. It runs at tt, slow_cold and fast_hot, and at the two crossings that bound the INL, fast and hot with both supplies at 1.08 V and slow and cold with both at 1.32 V. The end-point INL is taken against the straight line through the codes at 2 nA and 2 uA, which is linear in ln(Iin). The table is from that run on the cells of this tree, with the upper WLR degeneration diodes at 18/16 um.

| input | tt | slow_cold | fast_hot | fast_hot, 1.08 V | slow_cold, 1.32 V |
|---|---|---|---|---|---|
| 2 nA | 27 | 31 | 25 | 25 | 28 |
| 6.3 nA | 60 | 63 | 58 | 57 | 61 |
| 20 nA | 95 | 96 | 93 | 93 | 95 |
| 63 nA | 128 | 128 | 128 | 128 | 128 |
| 200 nA | 161 | 159 | 162 | 162 | 161 |
| 632 nA | 193 | 190 | 196 | 197 | 193 |
| 2 uA | 228 | 223 | 232 | 234 | 228 |
| span | 201 | 192 | 207 | 209 | 200 |
| end-point INL (LSB) | 1.5 | 1.0 | 1.5 | 2.8 | 1.7 |

The end-point INL of the seven codes is within the 3 LSB of the specification's INL row in every column, and so is the model's INL over its 1024-point ramp at the same conditions (crossings note). Seven whole codes resolve the INL only to about 0.5 LSB, so the model's figure is the finer one. The largest, 2.8 LSB on fast, hot transistors at 1.08 V, has the five middle codes 1.5 to 2.8 codes below the end-point line, where the model reads 2.14 LSB over its ramp.

What remains is a bow that changes sign with the conditions. At 2 uA the input diode leaves weak inversion (inversion coefficient 0.27 at tt on the `logpair` bench), which raises its Vsg about 5.7 codes above the log line there, and the WLR's bump pair, tilted towards positive vd, takes most of that out. On slow, cold transistors at 1.08 V the WLR's stack also runs short of headroom near 2 uA, so the top end there bends the other way (slow_cold column).

`make datasheet-plots` puts the tt, slow_cold and fast_hot codes on the datasheet's transfer plot.
