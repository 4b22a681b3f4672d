# Transfer at seven inputs

`make transfer` runs the whole converter (extracted core, every other block from its schematic, the sequencer in d_cosim) at seven log-spaced inputs in rising order, each change landing as `window` falls, after four settling conversions at 2 nA. The end-point INL is taken against the straight line through the codes at 2 nA and 2 uA, which is linear in ln(Iin).

| input | tt | slow_cold | fast_hot |
|---|---|---|---|
| 2 nA | 30 | 36 | 17 |
| 6.3 nA | 63 | 67 | 53 |
| 20 nA | 96 | 98 | 91 |
| 63 nA | 128 | 128 | 128 |
| 200 nA | 162 | 160 | 167 |
| 632 nA | 197 | 192 | 207 |
| 2 uA | 235 | 227 | 250 |
| span | 205 | 191 | 233 |
| end-point INL (LSB) | 4.7 | 3.5 | 5.5 |

The first cut gave 6.5 LSB at tt. The precharge took out the low-end bend (the 2 nA code fell from 33 to 30 with the input kick gone). What remains is a bow: the steps grow from 33 codes per half decade at the low end to 38 at the top. The `logpair` bench puts most of it in the input diode, whose moderate inversion at 2 uA (inversion coefficient 0.27 at tt) raises its Vsg 5.7 codes above the log line there, against 0.2 codes at 2 nA. The target of 1.5 LSB at tt is not met. An even-order term in the WLR against the top-end expansion, as the plan's risks allow, is the next thing to try.
