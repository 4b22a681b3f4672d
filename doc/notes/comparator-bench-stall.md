# Comparator bench: a stall at tt

After the slope reference MP4 in the bias cell went from 8.74 to 8.67 um, the `comparator` bench stopped at tt with nominal devices: "Timestep too small" at 3.53 us, trouble with node `xint.ipm`, the integrator's I_P mirror, just before the short reference conversion starts integrating. Its ten mismatch samples at tt and the other three corners ran through. The `model` bench, which runs the same deck, failed at tt with it.

With `rshunt = 1e13` the tt run went through and slow_cold stopped instead, at 4.81 us in `xbias.nb`, the same two nodes that the integrator bench's stall met (integrator stall note). With the largest time step at 10 ns instead of 20 ns, as in the integrator bench, the nominal run and all ten samples run through at every corner (`signoff sim signoff/corlex.toml comparator --corner tt,slow_cold,slow_hot,fast_hot`). The deck now takes 10 ns. We read the stop as the solver's, and did not trace it further.
