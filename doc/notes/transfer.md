# Transfer at seven inputs

`make transfer` runs the whole converter (extracted core, every other block from its schematic, the sequencer in d_cosim) at seven log-spaced inputs in rising order, each change landing as `window` falls, after four settling conversions at 2 nA. The end-point INL is taken against the straight line through the codes at 2 nA and 2 uA, which is linear in ln(Iin).

| input | tt | slow_cold | fast_hot |
|---|---|---|---|
| 2 nA | 32 | 37 | 28 |
| 6.3 nA | 65 | 68 | 60 |
| 20 nA | 97 | 98 | 94 |
| 63 nA | 128 | 128 | 128 |
| 200 nA | 161 | 159 | 163 |
| 632 nA | 195 | 191 | 200 |
| 2 uA | 232 | 225 | 239 |
| span | 200 | 188 | 211 |
| end-point INL (LSB) | 4.3 | 3.3 | 5.7 |

These codes are from the thick-oxide slope line and the comparator with a stored third stage. Before those changes the same run gave 4.7, 3.5 and 5.5 LSB, with spans of 205, 191 and 233.

The first cut gave 6.5 LSB at tt. The precharge took out the low-end bend (the 2 nA code fell from 33 to 30 with the input kick gone). What remains is a bow: the steps grow from about 32 codes per half decade at the low end to 37 at the top. The `logpair` bench puts most of it in the input diode, whose moderate inversion at 2 uA (inversion coefficient 0.27 at tt) raises its Vsg 5.7 codes above the log line there, against 0.2 codes at 2 nA. The target of 1.5 LSB at tt is not met.

## The log diode's share

An operating-point sweep of one log diode alone (two 40/0.5 um segments, seven log-spaced currents) puts its own end-point error at 3.6 codes at tt, 4.2 at slow_cold and 2.5 at fast_hot, at 200 nA in each case, so the diode makes most of the 4.3 LSB. A wider diode would lower its inversion coefficient at 2 uA, but the width is held by the low end. The kit's model raises the threshold of a single wide finger, so one 80 um finger needs 46 mV more gate voltage than the 40 um one at 2 nA at tt. Two 40 um stacks in parallel would take the diode's share to 1.7 codes at tt, but would leave only about 3 phiT (94 mV) across the diode at 2 nA at fast_hot, where the log pair's row asks for at least 3. The diode is therefore kept, and the rest of the bow (about 1 code at tt) comes from the WLR's Gm, whose larger hump lies on the side where `inp` falls (WLR linearity note). An even-order term in the WLR against the top-end expansion, as the plan's risks allow, is the next thing to try.

## On the tree with the matched scale mirrors

`make transfer` on commit 47698a0, the same cells as the clean-clone sign-off run, now also at fast and hot with both supplies at 1.08 V:

| input | tt | slow_cold | fast_hot | fast_hot, 1.08 V |
|---|---|---|---|---|
| 2 nA | 28 | 31 | 26 | 28 |
| 6.3 nA | 61 | 64 | 58 | 59 |
| 20 nA | 95 | 96 | 93 | 93 |
| 63 nA | 128 | 128 | 128 | 128 |
| 200 nA | 161 | 159 | 162 | 162 |
| 632 nA | 195 | 191 | 197 | 197 |
| 2 uA | 231 | 223 | 233 | 234 |
| span | 203 | 192 | 207 | 206 |
| end-point INL (LSB) | 2.3 | 1.0 | 2.5 | 3.7 |

The end-point INL fell from 4.3, 3.3 and 5.7 LSB, mostly because the WLR's tail now holds its ratio to I_B at the top of the range. At fast and hot with 1.08 V the 2 nA end sits only 0.12 V below VDDA at the WLR input, and the INL there is 3.7 LSB, against the model's row of 3 LSB at the signed-off corners. `make datasheet-plots` puts these codes on the datasheet's transfer plot.
