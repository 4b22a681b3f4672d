# Precharge buffer and the input kick

Closing `sel_in` onto `inp`, which still sits on `vref` after auto-zero, took the charge of the WLR input from the 2 nA diode. The precharge cell drives `inp` to the level of `vin` first, from a unity-gain buffer with an NMOS input pair, so that only the buffer's error reaches `vin`. The `kick` bench runs the log pair at 2 nA with the real switches, WLR, precharge cell and bias cell through one window, and prints the mean `vin` error over the window in LSB (one LSB taken as the log pair's 2 nA to 2 uA difference over 200 codes).

## Single-stage buffer
The first cell was a five-transistor follower. On the `kick` bench at fast_hot it settled, but 8.7 mV below `vin`, and the mean error was -0.71 LSB. At 2 nA and fast_hot `vin` is only 0.12 V below VDDA, so the output side of the pair ran at about 0.18 V more drain voltage than the diode side. The NMOS pair's low Early voltage turned that into the offset. Longer pair devices and wider loads cut it to 2.9 mV but slowed the settling at slow_cold to 15 mV short of `vin` at the end of the precharge.

Fix: a two-stage buffer. The first stage's output and its mirror diode sit at the same drop below VDDA, because the PMOS output stage runs at the diode's current density, so the pair sees no drain difference whatever the level of `vin`. The PMOS output stage reaches within 0.1 V of VDDA. A 0.2 pF Miller capacitor with a 136 kOhm zero resistor keeps it stable with the WLR input on `inp`. The residual error at the end of the precharge is now 0.26 to 0.51 mV at every corner.

## Precharge time
With the precharge in clocks 497.5 to 499.5, as first planned, `vin` still rose by about 1.2 mV in the first 2 us of the window at tt, and the mean error was 0.42 LSB at tt and 0.60 LSB at slow_hot. The WLR's internal nodes follow a 100 mV step on its input only over a microsecond or more, and their coupling through the input devices' gate capacitance then moved `vin`.

Fix: the auto-zero of the WLR ends at clock 490 instead of 496, `sel_ref` opens in the middle of clock 490 and `pre` closes in the middle of clock 491, so the precharge lasts 1.6 us. Auto-zero is 6 clocks shorter (106 in place of 112). The reset of the integrator (clock 497) and of the comparator (clock 498) keep their places.

| corner | kick (LSB) | precharge error (mV) | buffer input current (pA) |
|---|---|---|---|
| tt | -0.02 | -0.28 | 0.12 |
| slow_cold | 0.08 | -0.26 | 0.03 |
| slow_hot | 0.03 | -0.39 | 0.05 |
| fast_hot | -0.28 | -0.46 | 0.83 |
| fast_hot at 1.08 V | -0.20 | -0.51 | 0.65 |

These figures are from the schematic with the WLR of the first cut.
