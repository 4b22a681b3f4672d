# Noise bench: three wrong operating points

The `noise` bench holds the summing node through an ammeter and reads the current noise that the integration window collects. Its first versions printed 3.2, 2.2 and then 10.7 LSB rms at tt, none of them the converter's noise.

- naz floats on C_AZ in the integrate state, so the operating point put it at 0.70 V. The null pair was then far off balance and the WLR output carried 88 nA of offset. The bench now runs the auto-zero state first and holds naz at the level found there through a noiseless 1 GOhm.
- The summing node first followed vrst through an ideal source, so vrst's noise drove C_INT and every capacitance on the node. In the converter that noise reaches both comparator inputs and mostly cancels. The node is now held at a quiet level equal to vrst's operating point, and vrst's noise still reaches the WLR through its null-pair reference and cascode gates.
- With the reset open, the amplifier output rested at a rail but kept some gain, so vrst's noise came back through C_INT as current. vout is now held too, and the amplifier's and comparator's own noise are left out of the figure.

With these, the bench prints 0.49 LSB rms at 27 C and 0.47 LSB at 85 C. The held null-loop term is 0.40 LSB of it, close to the six times kT/C of C_AZ that the design review predicted.

## Comparator outside its auto-zero
With the comparator's stored third stage, the bench's first operating point (auto-zero state, comparator not in its own auto-zero) converged only through ngspice's transient fallback, because `g3` then has no DC path. The whole run gave 0.302 LSB at 27 C from that point. The comparator, which only loads `vrst` here, now sits in its own auto-zero, every operating point converges by gmin or source stepping, and the figure is 0.336 LSB at 27 C and 0.318 LSB at 85 C (`noise` bench, tt).
