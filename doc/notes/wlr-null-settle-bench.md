# Stored-offset bench without the integrator

The `null_settle` bench runs the WLR with the log pair, bias, switches and precharge cells through twelve conversions from reset, with the sequencer's timing from kit cells. Its first version also held the summing node with the integrator cell, and it ran at all four corners with the integrator of the first cut (4 conversions and 0.013 LSB after the fourth auto-zero at slow_cold, with the earlier 112-clock auto-zero).

With the integrator cell as changed later the same day, every corner stopped with "Timestep too small ... trouble with node vdda", each at a different time (25 us at fast_hot, 0.53 ms at tt, 1.1 ms at slow_cold). Driving the kit buffers through 2 kOhm, as the integrator bench does, did not help, and neither did `rshunt`, `gmin`, `abstol` or `maxord=2`. Without the 5 Ohm supply wiring the runs stopped at `xbias.nb` instead.

The summing-node throw of the switches cell now lands on `vdump`, the bias cell's own buffer at the `vrst` level, which holds `gm_out` where the amplifier would. The stored level depends on `gm_out` only through the level it sits at. A like-for-like run with the integrator at the new 106-clock auto-zero could not be made. The bench now runs at every corner and at fast_hot with 1.08 V.
