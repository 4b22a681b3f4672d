# Integrator: gate leakage of the I_D mirror

## What failed
The first sizing gave each slope PMOS (the I_D reference and the I_D output) a 2 um by 100 um gate for matching. The `integrator` bench at tt then printed I_P = 59.73 nA and I_D = 58.89 nA, a ratio error of -1.41 %, with no mismatch in the run. That is about 1.8 LSB of residual at code 128.

## Cause
Gate tunnelling of the sg13_lv PMOS. A 200 um2 gate at 0.6 V of source-to-gate voltage leaks 0.89 nA at tt and 3.6 nA at fast_hot (read from a DC operating point of one device). Both PMOS gates hang on the reference node, so their leakage is carried by the reference diode and never reaches I_D. The NMOS gates leak too, but they all sit on `ibias_slope`, which moves alpha and leaves the I_P to I_D ratio alone.

## Fix for now
We cut the PMOS gates to 1 um by 50 um, which keeps an overdrive near 0.28 V and a pair sigma of about 0.3 % for the PMOS half of the ratio budget. The `integrator` bench (schematic, sg13g2 tt models) then gives a ratio error of -0.30 % at tt, -0.17 % at slow_cold, -0.20 % at slow_hot and -0.66 % at fast_hot.

## Still open
The fast_hot figure is about 0.8 LSB of systematic code offset. A follower that drives the PMOS gate line would remove the leakage from the ratio, but a plain follower on that node has no phase margin against the large gate capacitance, so it needs its own compensation. Area and overdrive trade directly against leakage here, so any later resize must be judged on both.

## Figures on the real excursion
The `integrator` bench now runs from the real bias cell (rppd core) with the real excursion. The nominal ratio error is -0.28 % at tt, -0.16 % at slow_cold, -0.21 % at slow_hot, -0.69 % at fast_hot and -0.76 % at fast_hot with 1.08 V, so the cause is unchanged.

## Mismatch
Ten mismatch samples of the same bench at tt give a ratio error of -1.86 % to +1.21 %, a sigma of 0.99 % against 0.4 %. The width mismatch of the 1 um wide PMOS pair, narrowed for the leakage, is the largest term. Area and leakage pull in opposite directions on these two devices, so the fix is to move the leakage off the mirror and let the gates grow. The attempts with a driven gate line are in the note on the slope ratio.
