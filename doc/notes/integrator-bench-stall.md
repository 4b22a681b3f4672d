# Integrator bench: a stalled mismatch sample

After the bias cell's mirror row went to 16 um devices, the whole sign-off run lost one of the ten samples of the `slope_ratio_mismatch` row: the `integrator` bench stopped at 3.28 us with "Timestep too small", trouble with node `xbias.nb`, the gate line of the constant-gm core. With `rshunt = 1e13`, as the `converter` and `kick` decks have, another sample stopped in the same node at 79.7 us. A 150 fF capacitor on `nb` in a scratch netlist moved the stop to the integrator's `ipm` node at 3.5 us.

The nominal run and the other nine samples ran through. We read it as the solver's, as the kick stop note found for the kit's resistors, and not as a fault of the circuit.

The deck now limits the time step to 10 ns (it was 20 ns) and keeps `rshunt = 1e13`. With that, all ten samples at tt run through and give a ratio sigma of 0.240 % (`signoff sim signoff/corlex.toml integrator --corner tt --samples 10`, scratch copy of the deck). `cshunt = 1e-17` instead of the shorter step also ran all ten. The stall was not traced further than this.
