# Loop benches: operating point of the whole analog top

An AC analysis is only as good as the operating point under it. The loop benches hold the whole analog top in one phase of the conversion, and its first version did not always find that point.

## What failed

1. With the converter benches' input sources, whose current follows a filtered copy of their own node, the `slope_loop` operating point failed at slow_cold. Gmin and source stepping failed, and the transient operating point stopped with a time step too small at node `sense_in`.
2. With plain current sources and their 1 GOhm shunts, Newton still failed at slow_cold and ngspice fell back to its transient operating point without an error. That point was not settled. `nsg` sat at 21 mV, `ncas` at 20 mV, `dref` at 9 mV and `vrst` at 380 mV, so the slope chain was off, and the loop gain never reached 1.
3. `rshunt = 1e13` found the right point at slow_cold (`nsg` 0.71 V, `ncas` 0.56 V), but slow_hot still fell back to the transient operating point and gave no crossover.

## Cause

Outside auto-zero the switches cell leaves `naz` on C_AZ with nothing but the off switch and the null pair's gates, so the node has no DC path and Newton has no level for it. Tying `naz` to `vrst` alone made the slow_hot point converge without the transient fallback.

## Fix

- `naz` is tied through 1 GOhm to `vrst` plus a held offset (`benches/include/held_phase.spice`). With C_AZ that is a 160 Hz corner, well below every crossover in these benches. The cascode bench sets the offset from its own auto-zero phase, so that the WLR output current is the one that the stored level gives.
- The input and reference are plain current sources with their shunts. The cascode bench corrects both for the shunt's share in two operating-point passes.
- `python/corlex/loop_bench.py` fails the run when ngspice falls back to the transient operating point, because such a point can leave the slow nodes unsettled.

With these the operating point converges by Newton or gmin stepping at every corner (`slope_loop`, slow_hot: `dref` 0.474 V, `nsg` 0.659 V). No `rshunt` is set.
