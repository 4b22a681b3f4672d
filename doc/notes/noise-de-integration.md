# Noise estimate: the de-integration current

The `noise` bench estimates one conversion's noise from .noise runs in each phase, since ngspice has no periodic noise analysis. The integrating amplifier and the comparator now have runs of their own in the hold, with the reset open and every current parked on `vdump`.

- The amplifier term is the noise across C_INT, `vout` less `vsum`. A noiseless 1 GOhm across C_INT sets the DC level. The comparator samples that voltage when its auto-zero opens and again at the trip, so the term is the difference of two samples 77 us apart.
- The comparator's inputs move to quiet sources at the levels of `vout` and `vsum`. The stored sample is the noise across its storage capacitor (`p1` less `g2`) in auto-zero. For the trip sample it leaves auto-zero, and noiseless 100 GOhm paths from the bench to its stored nodes keep them at their trip point. The noise is read at `s3` and referred to the input by the peak gain, so the chain's own roll-off sets the band.
- C_INT comes from the bench's own AC run (12.05 pF at tt, 27 C).

## What failed
With those two terms the bench (tt, 27 C and 85 C) gives 0.362 and 0.348 LSB rms. The integrate-state run parks I_D on `vdump`, so no run weighted I_D's noise over the de-integration, which lasts 229 clocks at 2 uA. With it the estimate misses the specification's 0.4 LSB.

| term (LSB rms, `noise`, tt) | 27 C | 85 C |
|---|---|---|
| integration and de-integration, at 2 uA | 0.363 | 0.324 |
| held null-loop noise | 0.222 | 0.222 |
| integrating amplifier | 0.002 | 0.002 |
| comparator | 0.150 | 0.156 |
| total at 2 uA, the worst input | 0.451 | 0.422 |
| total at 63 nA | 0.405 | 0.383 |
| total at 2 nA | 0.355 | 0.345 |

## Cause
I_D and I_P both come from the bias cell's `ibias_slope`, so their slow noise is shared and cancels where the integration and the de-integration last equally long. The bench now runs I_D alone and the integrate state with I_D beside it, and the noise of the sum gives the shared part, which is taken as in phase. In a scratch copy of the bench at tt and 27 C, I_P and I_D alone on the summing node gave the following.

| frequency | I_P (pA/sqrt(Hz)) | I_D (pA/sqrt(Hz)) | coherence |
|---|---|---|---|
| 1 Hz | 19.2 | 19.2 | 0.999 |
| 1 kHz | 0.67 | 0.72 | 0.92 |
| 10 kHz | 0.33 | 0.98 | 0.62 |
| 100 kHz | 0.12 | 0.51 | 0.18 |

Over 229 clocks I_D alone gives 0.335 LSB, against 0.132 LSB for I_P alone over the 128-clock window. The same scratch copy listed each device's share of I_D's noise power over 229 clocks.

| device | share |
|---|---|
| bias cell, PMOS core diode XMP1 (2/4 um) | 54 % (flicker 34 %) |
| bias cell, slope output XMP4 | 12 % |
| bias cell, `vrst` source XMP7 | 11 % |
| bias cell, core resistor XR1 | 6 % |
| bias cell, core mirror XMP2 | 4 % |
| integrator, I_D devices XMD0 and XMD2 | 3 % |

## What would mend it

The text below was written before the fix that follows it.

The conversion term at 2 uA must fall from 0.363 to about 0.30 LSB at 27 C for the total to meet 0.4 LSB with the other terms as they are, about a third of its power. Most of it is the bias core's PMOS noise, and its flicker noise above all, which reaches I_D about three times more strongly than I_P at 10 kHz. A larger gate area for the core diode, its mirror and the slope copy (XMP1, XMP2 and XMP4), or a filter on `pb` ahead of the slope copy, would address it. The path that makes I_D carry more of it than I_P, presumably the slope gate loop that sets I_D against `vrst`, was not traced. Both cells are outside this change.

## The fix

The bias cell's mirror row was rebuilt for the scale's matching: every PMOS copy, the core diode MP1 and its mirror MP2 included, is now 16 um long at its own W/L, sixteen times the former gate area (scale matching note). That divides the flicker noise of MP1, MP2, MP4 and the `vrst` source MP7 by about sixteen. With the null tails then set to 3/16 um (null-tail note), `signoff sim signoff/corlex.toml noise --corner tt` gives:

| term (LSB rms, `noise`, tt) | 27 C | 85 C |
|---|---|---|
| integration and de-integration, at 2 uA | 0.263 | 0.235 |
| held null-loop noise | 0.215 | 0.219 |
| total at 2 uA | 0.373 | 0.358 |

The estimate meets the specification's 0.4 LSB again, with I_D's de-integration noise in it.
