# Sequencer edge timing

The sequencer counts clocks k = 0 to 499 on rising edges and decodes every control from that count. Each control and its complement come from two flops on the same edge, so a pair never passes through a local inverter. Controls that meet an integration boundary move on rising edges. Their non-overlap partners (`sel_ref`, `park` and `pre`) move only on falling edges, so each of them closes half a clock after its partner opens and opens half a clock before its partner closes.

| control | closes (high) | opens (low) | edge |
|---|---|---|---|
| `sel_in`, `int_gm`, `ped`, `window` | k = 0 | k = 128 | rising |
| `deint` | k = 128 | trip seen, at the latest k = 384 | rising |
| `sel_ref` | middle of 128 | middle of 490 | falling |
| `park` | middle of 128, middle of 490 | middle of 383, middle of 499 | falling |
| `pre` | middle of 491 | middle of 499 | falling |
| `az_gm` | k = 384 | k = 490 | rising |
| `rst` | k = 384 | k = 497 | rising |
| `caz` | k = 384 | k = 498 | rising |

The WLR's auto-zero ends at clock 490 so that the precharge of `inp` lasts 1.6 us (precharge buffer note). `window` has no complement: it is the integration window for the system, and the input may change as it falls.

Note that `park` opens in the middle of clock 383 and not on the rising edge of 384. Keeping `park` on one edge type avoids a gate that merges two flops, and `az_gm` still closes half a clock after `park` opens. The transconductor output floats for that half clock, as it does before k = 0.

## Comparator and code

`cmp` is sampled on the falling edges of clocks 128 to 383 and passes a second falling-edge flop. Outside that window the first flop loads 0, because the comparator output is undefined while it stores its offset. A trip first seen at the rising edge that ends clock k was sampled in clock k - 2, so the code is k - 129. A trip t after the k = 128 edge therefore gives round(t / T), and `deint` falls two clocks after the sample that saw the trip.

| result | rule |
|---|---|
| `code` | index of the first sample that sees `cmp` high, 255 when none does |
| `under` | the first sample (middle of clock 128) already sees `cmp` high |
| `over` | no sample sees `cmp` high |
| `valid` | low for the first `SETTLE` codes after reset, high from then on |

`code`, `under`, `over` and `valid` are registered together at the rising edge that ends clock 384, after the last sample has left the synchroniser, and are held until the same edge of the next conversion. `valid` is a level, so firmware can read the held code at any time.

## Reset

`rst_n` clears every flop asynchronously and is released through a two-flop synchroniser. The reset state is the k = 384 state with `az_gm`, `rst`, `caz` and `sel_ref` closed, so the first integration starts 118 clocks after `rst_n` rises. A reset asserted during integration moves `sel_in` and `sel_ref` (and `int_gm` and `az_gm`) on the same instant, so break-before-make holds there only to within the output cell delays. The conversion in progress is discarded in that case.
