# Integrator: headroom of the real excursion

The `integrator` bench runs one conversion from the real bias cell: rst opens one clock before az, then 128 clocks of integration with I_P and a WLR stand-in that sinks 0.97 I_P (the 2 uA case), then de-integration with I_D. The headroom is VDDA minus the peak of `vout`.

## What failed
With the rppd bias and C_INT at 10 pF, the run at fast_hot with 1.08 V gave a peak of 0.968 V, 112 mV below VDDA, against 150 mV. I_P there is 87.9 nA, 1.39 times its tt value, and `vrst` is 455 mV, as the swing chain expects. The excursion was 513 mV, not the 443 mV that 10 pF gives, mostly because the MIM capacitance is 10% low at the best-case capacitor corner.

## Fix
C_INT is now 12 pF (two 6 pF halves). The excursion is 0.83 times as large at every corner, and one LSB at the comparator input shrinks by the same factor. The comparator's delay and LSB figures moved by less than 2 ns and 0.02 LSB.

| corner | I_P (nA) | swing (mV) | headroom to VDDA (mV) |
|---|---|---|---|
| tt | 63.6 | 281 | 461 |
| slow_cold | 50.0 | 203 | 394 |
| slow_hot | 65.8 | 267 | 314 |
| fast_hot | 91.7 | 450 | 401 |
| fast_hot, 1.08 V | 87.9 | 432 | 193 |

The `converter` bench at fast_hot (1.32 V) peaks at 0.937 V at 2 uA, 18 mV above this bench, because the WLR there sinks slightly more than I_P (its 2 uA code reads 255). Taking the same 18 mV off the 1.08 V figure leaves about 175 mV.
