# WLR output conductance

The first cut of the WLR had plain cascodes gated from `vrst` on both output mirrors. The `wlr` bench at tt gave an output conductance of 1.0 to 1.9 nS against the 0.2 nS target, and a null-loop gain below 400.

## Cause

The sg13_lv NMOS has a very low Early voltage in weak inversion. A single-device probe at tt gave gds/Id of about 1 per volt at L = 0.5 to 1 um and still about 0.5 per volt at L = 8 um, so gm/gds is only 30 to 60. The PMOS side was fine (about 1.5 nS per device at 60 nA, cascode output above 100 GOhm). The NMOS sink cascode alone gave about 1.2 nS.

## Fix

The NMOS sink cascode is regulated. A small NMOS booster (M30) senses the mirror drain and drives the cascode gate, loaded by two PMOS copies of the leg currents (M28, M29, one from each leg so that the booster bias holds over Vd). This adds about 12 nA. Lengthening the mirrors did not help enough.

The booster was first 2/2 um. At fast_hot its Vgs at 12 nA fell to about 30 mV, which put the sink mirror in triode and gave 3.1 nS and a null-loop gain of 112. The booster is now 0.5/4 um, which raises its Vgs by about 70 mV.

With the wider stack and the bias cell's own current (179 nA at fast_hot), the `wlr` bench gave 0.24 to 0.27 nS at fast_hot. The booster gain was the limit there. Lengthening the booster from 0.5/4 to 0.5/8 um brought fast_hot to 0.16 nS.

| corner | gout_ns | null_gain |
|---|---|---|
| tt | 0.033 | 5046 |
| slow_cold | 0.022 | 5445 |
| slow_hot | 0.067 | 2234 |
| fast_hot | 0.149 | 1763 |
| fast_hot at 1.08 V | 0.152 | 1663 |

The bench first took the conductance as the slope of a DC sweep of the output over +/-20 mV in 2 mV steps. At these levels that slope moved by up to 0.05 nS between two runs that differed only by an unused ammeter in the bench (0.003 and 0.042 nS at tt), because a few pS of current is close to the solver's tolerance. It now reads both conductances from the real part of the output current in a 1 Hz AC analysis.

Figures are from the `wlr` bench at the `vrst` level of the bias cell, with the degeneration diodes of the input headroom note. g_null is now 0.12 to 0.26 uS (see the null-loop note), so the null-loop gain is lower than the first cut's at about the same conductance.
