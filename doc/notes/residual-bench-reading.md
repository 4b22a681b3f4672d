# Residual bench: reading and start state

## What failed
The first `residual` bench put all 20 samples (10 seeds at each slow corner) between +0.12 and +3.00 LSB, about +1.5 LSB of systematic error. Rerun with the precharge buffer and the slowed null loop in place and nominal devices, it printed exactly +3.00 LSB at slow_cold and at slow_hot. Read from the voltage across C_INT, the same runs return at +1.59 and +1.71 LSB.

## Causes
All three are in the bench, not in the converter.

- The bench read `vout` alone. The integrating amplifier holds `vsum` 2.0 mV below `vrst` while it integrates and 1.6 mV above while it de-integrates (slow_cold). The comparator compares `vout` with `vsum`, so the code does not see this, but `vout` alone carries it: +2.37 LSB at slow_cold and +1.88 LSB at slow_hot.
- The bench read past the trip. The sequencer opens `deint` two to three clocks after the comparator trips, so a late reading of `vout` never reaches its old level, and the bench took the `deint` edge as the return. Such samples print 3.00 (or 2.00 when the trip comes a clock sooner), however far off they are. A printed 3.00, as in the first cut, can be such a sample.
- The run started from the operating point. Until its first clock edge the sequencer drives every control low. `ped`, `ped_b`, `deint` and `deint_b` are then all low, so I_P and I_D are not steered anywhere, and the PMOS halves of the `int_gm`, `park` and `az_gm` gates put the WLR output on `vsum`, `vdump` and `naz` at once. The slope bias then needs about 50 us and the null loop (22 us time constant at slow_cold) about 100 us to recover. The one conversion of the bench still had 252 pA (slow_cold) and 406 pA (slow_hot) of WLR output at the hold, +0.79 and +0.78 LSB, and an I_P that fell 1.4 % through the window, +0.61 LSB at slow_cold.

## Fix
- The bench reads `vout - vsum` against its level just before `sel_in` closes, after the comparator has stored its threshold.
- The return is taken on the straight line through that voltage 10 and 2 clocks before `deint` opens. That is the crossing an ideal comparator would see, even where the real one trips early, and it matches the direct crossing within 0.002 LSB. A line from clocks 20 to 110 of de-integration reads 0.05 LSB low, because the comparator's input on `vsum` bends the ramp. Its pin current on `vsum` rises from 45 to 170 pA through de-integration at slow_cold as its tail follows `vout`.
- Each control is held at its reset level through 10 Ohm until 0.3 us, when the sequencer already drives the same level, so the operating point is the reset state. This gives the same figure as holding reset for 150 us (+0.197 against +0.198 LSB at slow_cold, +0.290 against +0.290 LSB at slow_hot) in 38 s a run instead of 97 s. Stopping the clock during such a hold saves nothing, because ngspice still restarts its time step at every edge of the clock source.

## First conversion against the converged loop
When `az_gm` closes, the `gm_out` node, parked on `vdump`, shares its charge into `naz`. The null loop leaves part of that after 106 clocks, and the remainder builds up over a run of conversions to a fixed `naz` offset. Five conversions in a row from the reset state show how far the one-conversion bench reads below the converged converter.

| WLR null loop | slow_cold | slow_hot |
|---|---|---|
| 22 us at slow_cold: conversions 1 and 5 (LSB) | +0.198, +0.234 | +0.290, +0.315 |
| present cell: conversions 1 and 5 (LSB) | +0.198, +0.205 | +0.281, +0.287 |

With the present loop the difference is under 0.01 LSB, so the bench keeps one conversion for its run time.

Figures come from scratch copies of the `residual` bench with ammeters on every element at `vsum` and `naz`, nominal devices, at the corners named.
