# Residual: systematic parts

We split the return at Iin = Iref into the charge that each element puts on C_INT. Scratch copies of the `residual` bench carry an ammeter on every element at `vsum` (the WLR steering, I_P and I_D switches, the reset switch, the amplifier and comparator inputs and C_INT itself) and at `naz`, and start from the reset state described in the bench note. Each line below is the charge of one element between the level and the return, in LSB of I_D T. The ratio line is 128 (I_P / I_D - 1), with both currents averaged mid-phase. The steady WLR line is its mean output over clocks 20 to 120 times 128 clocks, and the edge lines are what the same path carries around each edge beyond that.

| part (LSB, nominal devices) | tt | slow_cold | slow_hot | slow_cold, present cells |
|---|---|---|---|---|
| I_P / I_D ratio | +0.373 | +0.198 | +0.278 | +0.005 |
| I_P steering edges and settling | +0.002 | +0.002 | +0.003 | +0.002 |
| I_D steering edges and settling | -0.019 | -0.025 | -0.015 | -0.024 |
| WLR output at the hold (offset stored on `naz`) | -0.010 | -0.006 | -0.002 | -0.013 |
| WLR path at clock 0 (`sel_in`, `park`, `int_gm`) | +0.009 | +0.010 | +0.016 | +0.010 |
| WLR settling, clocks 3 to 20 | +0.001 | +0.003 | +0.002 | +0.003 |
| WLR path at clock 128 (`int_gm`, `park`, `sel_in`, `sel_ref`) | +0.006 | +0.006 | +0.002 | +0.005 |
| reset switch | 0.000 | 0.000 | -0.003 | 0.000 |
| comparator input on `vsum` | -0.013 | -0.004 | -0.003 | -0.002 |
| amplifier input on `vsum` | +0.002 | +0.004 | +0.004 | +0.003 |
| wire capacitance on `vsum` | +0.004 | +0.006 | +0.005 | +0.005 |
| sum of parts | +0.356 | +0.195 | +0.288 | -0.006 |
| return of `vout - vsum` | +0.357 | +0.197 | +0.290 | -0.003 |
| further, converged null loop (five conversions) | | +0.036 | +0.025 | |

The first three columns are from the first slope mirror and a WLR with a 22 us null loop at slow_cold. The last is from the present cells, whose integrator drives the I_D mirror's gate line and whose WLR leaves +0.007 LSB (slow_cold) and +0.006 LSB (slow_hot) for the converged-loop line.

With the first mirror the ratio was the whole systematic part: the gate leakage of the I_D mirror described in the integrator's gate-leakage note, in agreement with the `integrator` bench (-0.15 % here against -0.17 % there at slow_cold), and +1.03 LSB at fast_hot (I_D 0.80 % below I_P). The driven gate line takes it out. The `residual` bench with nominal devices now gives -0.015 LSB at tt, -0.003 LSB at slow_cold, +0.016 LSB at slow_hot and +0.024 LSB at fast_hot. Every other part sums to -0.02 to +0.01 LSB at each corner we split.

`vrst` moves by less than 20 uV between phases and reaches the code only through `vsum`, which the reading cancels. `vdump` swings from 0.458 V in de-integration to 0.479 V in integration at slow_cold, about 256 kOhm against the 41 nA steered into it either way. Its effect reaches C_INT only through the steering edges, which are in the I_P, I_D and WLR edge lines and stay under 0.03 LSB. The integrator's own lag moves `vsum` by 3.6 mV between the phases at slow_cold, and reaches the code only through the capacitance on `vsum`, the last three lines before the sum.

## Mismatch
With the bench reading fixed, the seeds no longer sit on one side. The ammeters split each seed into the same parts. Cells before the integrator in the netlist changed their device count between these runs, so each row of cells is its own draw even where the integrator did not change.

| `residual`, 10 seeds (LSB) | range | mean | sigma | ratio part sigma | WLR part sigma | rest sigma |
|---|---|---|---|---|---|---|
| first mirror, slow_cold, earlier cells | -3.57 to +2.26 | -0.17 | 1.83 | 1.61 | 0.39 | 0.12 |
| first mirror, slow_cold | -0.24 to +1.99 | +0.70 | 0.72 | 0.82 | 0.37 | 0.11 |
| first mirror, slow_hot | -0.18 to +1.91 | +0.75 | 0.66 | 0.73 | 0.30 | 0.09 |
| driven gate line, slow_cold | -0.82 to +0.96 | +0.20 | 0.58 | 0.28 | 0.38 | 0.11 |
| driven gate line, slow_hot | -0.52 to +0.73 | +0.17 | 0.46 | 0.21 | 0.30 | 0.08 |

With the first mirror the ratio part took 2.86 LSB from one seed, which failed the row at -3.57 LSB, and a ratio sigma of 0.6 to 1.3 % against the 0.4 % of the slope-current budget meant that a draw of 10 seeds passed or failed by luck. The driven gate line lets the mirror gates grow, and the ratio sigma falls to 0.22 % at slow_cold. The WLR part, which is the log pair's mismatch (0.44 mV sigma of `vref - vin`), is now the largest and holds its 1.3 LSB three-sigma line.

The comparator, which the bench leaves out, trips 0.17 LSB (slow_cold) and 0.10 LSB (slow_hot) after the return on average with the present cells, with a sigma of 0.21 LSB. The bench prints this as `trip_lsb`.
