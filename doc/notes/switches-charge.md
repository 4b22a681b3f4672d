# Switches: charge on vsum and naz

Every gate in the cell is a minimum transmission gate (0.3 / 0.13 um each half), and the residual split (see the residual parts note) finds little charge from them. We ran scratch copies of the `residual` bench with ammeters at `vsum` and `naz`, nominal devices, on the cells with the 22 us null loop unless stated, and kept the cell as it is.

| edge or effect | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| `naz` step as `az_gm` opens (uV) | -73 | -45 | -45 | -110 |
| `gm_out` below `vsum` as `int_gm` closes (mV) | 7.8 | 6.2 | 10.3 | 11.7 |
| WLR path at clock 0 on C_INT (LSB) | +0.009 | +0.010 | +0.016 | +0.010 |
| WLR path at clock 128 on C_INT (LSB) | +0.006 | +0.006 | +0.002 | +0.004 |
| `naz` step as `az_gm` closes (uV) | | +404 | +544 | |

The `naz` step as `az_gm` opens acts through the null pair alone, whose transconductance is about 45 nS at slow_cold (1 pF over the 22 us loop time constant). It gives 2 pA at the hold, 0.006 LSB. At clock 0 `int_gm` shares the `gm_out` node, which sat on `vdump`, with `vsum`, and that share is most of the +0.01 LSB.

The larger step comes when `az_gm` closes, and it is the charge of the `gm_out` node (about 29 fF, mostly the wire estimate) brought from `vdump`, 14 mV above `naz` at slow_cold. A null loop with 22 us at slow_cold leaves 46 % of it after 106 clocks, and over a run of conversions it settles into a fixed `naz` offset worth +0.036 LSB at slow_cold and +0.025 LSB at slow_hot. The present WLR cell leaves 23 % (63 uV of a 274 uV step) at slow_cold and almost nothing at slow_hot, and the fixed offset falls to +0.007 LSB. The switches' own share of the node is a few femtofarads, so neither a dummy device nor a smaller gate would change it noticeably.
