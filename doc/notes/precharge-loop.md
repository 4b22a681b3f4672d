# Precharge buffer loop gain

The `precharge_loop` bench runs the buffer in its unity-gain loop from the real bias cell, with the log pair's own `vin` at 2 nA (the least headroom for the input pair) and at 2 uA. It takes two states:

- `pre` open, in the auto-zero state, with `inp` on `vref`. The buffer drives only its own output node.
- `pre` closed onto `inp`, in the precharge state, with `sel_ref` open, the WLR parked on `vdump` and `naz` held at the level of the auto-zero state. The switches cell, the WLR input and the wire loads of the analog top form the load.

The buffer's feedback wire is inside the cell, so the loop cannot be broken there. The bench takes the loop gain from the closed loop, T = v(out) / (v(vin_buffer) - v(out)), with the AC stimulus in series with the buffer's input, as the integrating amplifier's bench does. The output net of the cell carries the label `out` for this.

A first version of the bench left `inp` floating with `pre` open and `naz` floating with `az_gm` open, and its operating point failed at one corner or another with NaNs in the solution. With `inp` on `vref` in the auto-zero state and a 1 TOhm hold on `naz` every node is defined, and every corner converges.

## Former cell
The margin with `pre` closed fell short at fast_hot. The 0.2 pF Miller capacitor put the crossing at 2.2 to 3.4 MHz, close to the output pole with the WLR input on `inp`.

| corner | open, 2 nA / 2 uA (deg) | closed, 2 nA / 2 uA (deg) | crossing closed, 2 nA (MHz) |
|---|---|---|---|
| tt | 93.3 / 90.8 | 59.3 / 63.3 | 2.88 |
| slow_cold | 101.2 / 97.5 | 71.5 / 80.3 | 2.31 |
| slow_hot | 92.0 / 89.0 | 61.6 / 70.3 | 2.20 |
| fast_hot | 82.1 / 80.5 | 49.9 / 51.8 | 3.37 |

## Present cell
The wider mirror of the new input stage (kick note) brings its pole down to a few megahertz as well. A Miller capacitor of 0.86 pF sets the crossing near 1 MHz, below both poles, and the zero resistor of 60 um rhigh (about twice 1/gm of the output device) puts the zero in the left half plane, where it adds phase with `inp` on.

| corner | open, 2 nA / 2 uA (deg) | closed, 2 nA / 2 uA (deg) | crossing closed, 2 nA (MHz) |
|---|---|---|---|
| tt | 101.7 / 98.2 | 85.5 / 85.3 | 1.19 |
| slow_cold | 110.7 / 106.2 | 94.7 / 95.0 | 1.05 |
| slow_hot | 100.0 / 95.4 | 86.2 / 84.9 | 0.85 |
| fast_hot | 88.0 / 85.3 | 73.2 / 72.6 | 1.29 |

The precharge still settles in its 1.6 us. On the `kick` bench `inp` ends 0.08 to 0.14 mV below `vin` at every corner with nominal devices.
