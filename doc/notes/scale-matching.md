# Scale over mismatch

The span is 128 (I_wlr(2 uA) - I_wlr(2 nA)) / I_D, where I_wlr is the WLR's output current at the log pair's levels with its offset stored. The `scale` bench computes exactly that from operating points: the bias cell, the slope chain held in reset, the log pair with its bench sources, and the WLR with `naz` set by Newton steps until the output current at the `vrst` level is nulled with `inp` on `vref`. With nominal devices it gives 200.1 codes at tt and 188.6 at slow_cold, against 200 and 188 from the `converter` bench on the same tree, so the sampled `span_mismatch` row (every one of ten samples within 185 to 215, at every corner) is judged on it.

## Where the spread came from

`make scale-sources` shifts the threshold of one device at a time by its own one-sigma mismatch (the kit's coefficient over the square root of its gate area) and reads the span, alpha = I_D / I_B and K = I_B / (Gm phiT). Run at slow_cold on the schematic netlists, threshold terms only, before the change:

| device | sigma (mV) | span (codes) | alpha (%) | K (%) |
|---|---|---|---|---|
| WLR M1, tail diode (4/4 um) | 0.98 | +4.85 | | -2.56 |
| WLR M2, tail (4/4 um) | 0.98 | -4.77 | | +2.64 |
| WLR M17, turnaround diode (4/3 um) | 1.13 | +3.20 | | -1.59 |
| WLR M18, output sink (4/3 um) | 1.13 | -3.17 | | +1.62 |
| bias MP4, slope reference (2.2/4 um) | 0.74 | +3.12 | -1.63 | |
| bias MP3, WLR reference (2/4 um) | 0.78 | -2.90 | +1.73 | |
| slope MS0, MG0, MB2, MB4, MB0 | 0.25 to 0.48 | 0.45 to 0.88 each | 0.24 to 0.47 each | |
| WLR PMOS loads M11, M12, M13, M15 (80/3 um) | 0.14 | 0.45 to 0.49 each | | 0.21 to 0.27 each |
| every device, root sum of squares | | 9.45 | 2.54 | 4.38 |

Three pairs carry nearly all of it: the WLR's tail mirror (6.8 codes), its turnaround mirror (4.5 codes, because the `inn` leg reaches the output through it, so its ratio error is half a Gm error) and the two bias outputs that set alpha (4.3 codes). Each is a small device near weak inversion, where a pair's current error is its threshold difference times gm / I of about 30 per volt. The slope chain adds 1.7 codes and the WLR loads 0.9.

The same bench also showed why the span grew with the corners. The tail mirror is a self-cascode (M22 over M1, M23 over M2), and at fast_hot the `ibias` gate sits at only 0.105 V, so the wide upper device M22 runs at 20 mV of drain voltage while M23 is saturated. The tail then carries 1.089 times I_B at fast_hot, 1.016 at tt and 0.985 at slow_cold (ids of M1 and M2 in the same operating points), and that ratio reads as a fall of K at fast_hot. Part of the spread that the span scale note puts on n_p / K is this mirror.

## What was changed

| device | before | after | reason |
|---|---|---|---|
| WLR M1, M2 | 4/4 um | 12/72 um, two fingers each, crossed between two rows | 864 um2 each, and W/L 1/6 raises the `ibias` gate to 0.36 V at fast_hot so that M22 saturates |
| WLR M22, M23 | 20/1 um | 60/1 um, four fingers | same ratio to the lower half as before |
| WLR M3, M24 (null tails) | 2/4 um | 4/16 um | keep the null pair's tail current, and so g_null, at the new `ibias` level (see the null-tail note) |
| WLR M17, M18 | 4/3 um | 16/12 um, two fingers each, A B B A | 192 um2 each at the same W/L |
| bias MP3 | 2/4 um | 8/16 um | sixteen times the area at MP1's W/L |
| bias MP4 | 2.2/4 um | 8.84/16 um | as MP3, 1.105 times it, centring the span |
| slope MS0, MB0 | 1/67, 4/67 um | 2/134, 8/134 um | four times the area at the same W/L |
| slope MB2, MB4 | 8/10 um | 16/20 um | four times the area |
| slope MG0 | 20/25 um | 40/50 um (hv) | four times the area at a unit segment's W/L |

The reference for I_B and for the slope chain stays one gate line (`pb`) in the bias cell, and MP3 and MP4 now have the area that their inversion level needs. The drawn WLR grows from 26,863 to 64,394 um2 of bounding box, most of it the width of the two mirror rows (`layout/wlr.tcl`).

After the change, the same `make scale-sources` run at slow_cold gives 2.32 codes in all (alpha 0.77 %, K 0.92 %). The largest terms are now M17 and M18 (0.86 codes each), MP3 and MP4 (0.74 and 0.80), MP1 (0.58, through the bias current's effect on K) and the four WLR loads (0.46 to 0.50 each).

## Spans over ten samples

`signoff sim signoff/corlex.toml scale --samples 10 --seed 11`, drawn core extracted. The first line was run on the tree before the change with the same bench.

| | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| before, ten samples (codes) | 191.3 to 209.8 | 179.5 to 199.3 | 194.1 to 209.2 | 204.3 to 218.5 |
| before, sigma (codes) | 6.4 | 6.8 | 5.4 | 5.2 |
| after, nominal (codes) | 202.3 | 192.7 | 201.2 | 207.1 |
| after, ten samples (codes) | 200.0 to 205.9 | 189.7 to 195.9 | 199.2 to 204.1 | 205.5 to 209.8 |
| after, sigma (codes) | 1.7 | 2.0 | 1.5 | 1.3 |

Before the change 7 of 40 samples missed 185 to 215. After it, every sample holds, with at least 4.7 codes to spare (slow_cold). The "after" sample rows were run with MP4 at 8.8 um, and the nominal row with the final 8.84 um, which moves every span by about -0.4 %.

## Centring over the corners

The nominal spread between slow_cold and fast_hot was 1.121 (188.6 and 211.4 on this bench). Four attempts are recorded here, each run with `scale` at slow_cold, tt and fast_hot, nominal devices, schematic netlists.

1. A wider degeneration stack (24/8 um diodes, 80/2 um input and bump devices) gives the tail 85 mV more room at slow_cold, with a plain 10/100 um tail mirror: 200.4, 217.9 and 230.4 codes, a spread of 1.150. The tail then carries 1.092 times I_B at fast_hot, and slow_cold still loses 5 % against its own 1.32 V figure, so the supply's share at slow_cold is the body effect of the degenerated stack, not the tail's headroom.
2. The self-cascode kept on that stack with a long lower half and an upper half of W/L 0.5, 1 or 4: the tail carries 1.20 to 1.23 times I_B at fast_hot and the span reaches 262 codes there.
3. Plain tail mirrors of 2/100 and 4/100 um, on the original and on the wider stack: spreads of 1.11 to 1.15. On the original stack slow_cold falls to 173 codes, because the tail has only 89 mV there.
4. The original stack, and the self-cascode with a lower half of W/L 1/6 (the change above): the tail ratio is 0.984, 1.005 and 1.024 at slow_cold, tt and fast_hot, and the spread falls to 1.074 (188.0, 197.9 and 200.1 codes with the old bias and slope devices).

With the bias and slope devices of the change, the nominal spans are 192.7 (slow_cold), 202.3 (tt), 201.2 (slow_hot) and 207.1 (fast_hot) on this bench, inside the stretch goal of 192 to 208 at every corner. The spread that is left is n_p / K itself. Half of it is slow_cold's low supply (the WLR's inputs sit 0.24 V lower at 1.08 V, and its K rises by 5 % there against 1.32 V), which no alpha that is fixed by geometry can take out.

## The converter over eight samples

`make converter-mismatch` runs the `converter` bench with eight samples (seed 11) at slow_cold and at fast_hot outside CI, beside the `scale` bench at the same corners. The two decks draw from one seed over different device lists, so their ranges are compared, not sample by sample.

The run was made on the tree before the bias cell's core diode and the rest of its mirror row went to 16 um (commit 512720d, with MP4 at 8.78 um), so its spans read about 0.5 codes above the `scale` figures above.

| figure | slow_cold | fast_hot |
|---|---|---|
| `converter`, nominal (codes) | 193 | 208 |
| `converter`, eight samples (codes) | 190 to 194 (seven samples) | 206 to 212 |
| `converter`, sigma (codes) | | 1.9 |
| `scale`, nominal (codes) | 192.7 | 207.1 |
| `scale`, eight samples (codes) | 190.1 to 196.4 | 205.9 to 210.3 |
| `scale`, sigma (codes) | 2.1 | 1.4 |

Every converter sample that finished lies within 185 to 215, and the converter's spread is the prediction's within its one-code rounding. One slow_cold sample (110003) gave no span: signoff stopped it with "ngspice had not finished after 25 minutes (patience = 3 triples every time-out)". Its log shows no time-step error, only the run's slow progress, and its cause was not traced. It stays a listed miss of this record.

## Final figures

With MP4 at 8.74 um and the bias cell's whole mirror row at 16 um, the whole sign-off run on a clean clone (commit 216955d) gives converter spans of 203, 192, 201 and 207 codes at tt, slow_cold, slow_hot and fast_hot, inside the stretch goal at every corner, and `span_mismatch` from 191.4 to 208.4 codes over the 40 samples.
