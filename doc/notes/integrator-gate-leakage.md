# Integrator: gate leakage of the I_D mirror

## What failed
The first sizing gave each slope PMOS (the I_D reference and the I_D output) a 2 um by 100 um gate for matching. The `integrator` bench at tt then printed I_P = 59.73 nA and I_D = 58.89 nA, a ratio error of -1.41 %, with no mismatch in the run. That is about 1.8 LSB of residual at code 128.

## Cause
Gate tunnelling of the sg13_lv PMOS. A 200 um2 gate at 0.6 V of source-to-gate voltage leaks 0.89 nA at tt and 3.6 nA at fast_hot (read from a DC operating point of one device). Both PMOS gates hang on the reference node of a diode-connected mirror, so their leakage is carried by the reference and never reaches I_D. The NMOS gates leak too, but they all sit on one gate line, which moves alpha and leaves the I_P to I_D ratio alone.

## Narrow gates
Cutting the PMOS gates to 1 um by 50 um left -0.28 % at tt, -0.16 % at slow_cold, -0.21 % at slow_hot, -0.69 % at fast_hot and -0.76 % at fast_hot with 1.08 V (`integrator` bench, real excursion), and ten mismatch samples at tt then gave a sigma of 0.99 %, mostly from the width mismatch of the 1 um pair. Area and leakage pull in opposite directions on these two devices.

## Fix
The gate line is no longer diode-connected. A PMOS diode beside the mirror, driven by an error pair that holds the reference drain at `vrst`, carries the leakage, so the mirror gates could grow to 6/150 um. The ratio error is now within 0.06 % at every corner. The loop is described in the note on the slope ratio.
