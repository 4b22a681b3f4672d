# Kick bench stop at fast_hot

With the former precharge cell, the `kick` bench at fast_hot with eight samples and seed 11 stopped in sample 110005 at 2.201 us with "timestep too small", trouble reported on `vdda`. That instant is the end of the `az_gm` edge, one breakpoint of the control sources. The other fifteen samples of that run ran through, and with ten samples and the same seed 110005 was again the only one that stopped.

## Trace
We ran the sample's own deck again with ngspice's debug output. The Newton solution holds a NaN at every retry after the breakpoint, down to a step of 1e-20 s. A NaN spreads to every node in one solve, and ngspice names the first node of its list that fails the convergence test, which in this deck is `vdda`. The supply and its 5 Ohm wiring are not the cause. The same sample also shows NaNs during the gmin stepping of its operating point, as do samples that ran through, and a singular-matrix warning on an inner node of the WLR's drawn rhigh resistor.

Each change below leaves every mismatch draw as it was (checked on the threshold shifts of three devices, bias and precharge):

| change to the sample's deck | result |
|---|---|
| none | stops at 2.201 us |
| transient iteration limit 20 or 50, DC limit 500 | stops at 2.201 us |
| 30 fF more on `vref` | stops at 2.201 us |
| the kit's rhigh and rppd replaced by plain resistors of the same nominal value | runs through, also with each of the four changes above |
| `rshunt = 1e13` | runs through, also with each of the four changes above |
| 10 to 30 fF on one of `ibias_amp`, `ibias_pre`, `gm_out`, `naz` or `scale_2u` | runs through |
| supply wiring of 1 mOhm | runs through |

Plain resistors in one cell at a time (bias, precharge or WLR) each let it run through, and so does the kit's resistor model kept in one cell alone, so no single resistor carries the stop. We conclude that it is the solver's, at a breakpoint of a circuit with 44 kit resistors, and not a fault of the circuit. The precharge cell's own Miller resistor is one of them.

## Fix
The `kick` deck sets `rshunt = 1e13`, as the `converter` deck does. It draws at most 0.13 pA from any node, under 0.01 % of the 2 nA diode current, and the ammeter on the buffer's input reads about 0.12 pA more. The old cell's stopping sample runs through with it. With the new cell all 40 samples of the row (seeds 1 to 10, four corners) ran through, and so did seed 11 with eight and with ten samples at fast_hot and slow_cold.
