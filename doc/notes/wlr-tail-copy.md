# WLR tail copy

With a plain 4/4 um NMOS diode on `ibias` and a plain 4/4 um tail copy, the tail carried 155 nA for 120 nA in, at tt. The diode sat at Vds = 0.17 V and the tail at 0.54 V, and the low NMOS Early voltage turned that difference into a 30% error. The pedestal and de-integration currents are ratioed to the same bias, so a copy error of this size moves the slope ratio.

We made the diode and both tails (I_B and the null tail) self-cascoded: a wide 20/1 um upper device with its gate on `ibias` over the 4/4 um lower device. The lower devices then see the same small Vds whatever the tail voltage. The `wlr` bench now gives 122 nA at tt, 119 nA at slow_cold and 123 nA at slow_hot. At fast_hot it gives 135 nA, which still needs a look.

The `wlr` bench now reads the bias current in the `ibias` port line with an ammeter, so its figure survives extraction, and V_L is referred to that current. The tail copy error is then part of V_L, as it is part of the code. The null pair has since lost its self-cascoded tail for a plain 2/4 um tail on each side (see the null-loop note), because its g_null is set mostly by a resistor and no ratio depends on its current.
