# Leaf schematics redrawn as circuits

The leaf schematics of `bias`, `comparator`, `integrator`, `logpair`, `switches` and `wlr` used to be grids of devices whose terminals met only through net labels. They are now drawn as circuits: supplies at the top and bottom, signal from left to right, pairs and mirrors side by side, local nets as wires, and labels only for ports, body ties and long bias lines. Each inner net keeps its name through one net label on its wire, because benches and the layout scripts probe inner nets by name. `precharge` was already drawn with wires. Every cell, `precharge` too, now has a symbol whose pins are in the order of its `.subckt` line.

Each cell was netlisted before and after the redraw and the two netlists compared in two ways: netgen with the kit's setup file, and a sorted diff of the device lines with their nodes and parameters. netgen holds the kit's devices as black boxes here, because the netlists load no models, so it compares connectivity and pins, and the diff covers the parameters.

| cell | netgen | device diff | `.subckt` line | wires | net labels |
|---|---|---|---|---|---|
| bias | Circuits match uniquely, pin lists equivalent | empty | unchanged | 86 | 8 |
| comparator | Circuits match uniquely, pin lists equivalent | empty | unchanged | 98 | 11 |
| integrator | Circuits match uniquely, pin lists equivalent | empty | unchanged | 164 | 38 |
| logpair | Circuits match uniquely, pin lists equivalent | empty | unchanged | 15 | 2 |
| switches | Circuits match uniquely, pin lists equivalent | empty | unchanged | 46 | 0 |
| wlr | Circuits match uniquely, pin lists equivalent | empty | unchanged | 127 | 21 |
| precharge (symbol only) | Circuits match uniquely, pin lists equivalent | empty | unchanged | | |

After the redraw the netlists that `make netlist` writes were byte for byte the earlier ones, apart from the schematic path comment, and LVS of the drawn `logpair` and `wlr` still matched (`signoff extract`). The bump split of the WLR (model INL note) came after this comparison and is the only later change to a device.

Things seen while redrawing and left as they are:
- This xschem prints the kit's resistor and MIM capacitor value texts as raw expressions, since it cannot evaluate their SI suffixes. The texts are long, so resistors and capacitors stand with space beside them, and in the integrator two of them cross the `vout` wire.
- The inner nets of `precharge` are named only by the wires' own `lab` attributes, which the netlister ignores, so its netlist calls them `net1` to `net5`. Nothing refers to them.
