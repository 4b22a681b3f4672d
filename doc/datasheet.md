# Corlex datasheet

Corlex is a logarithmic current-to-digital converter for IHP SG13G2. It converts an input current of 2 nA to 2 uA into an 8-bit code at 10 kS/s, about 0.3 dB per code, from a 5 MHz clock. The code is linear in ln(Iin), and an input equal to the 63 nA reference gives code 128.

The converter is a dual-slope integrator behind a pair of PMOS log diodes. The input current and the reference each flow through their own diode, and a wide-linear-range transconductor (WLR) turns the difference of the two gate voltages into a current. For 128 clocks that current and a pedestal I_P charge C_INT. A de-integration current I_D equal to I_P then discharges it, and the count until the comparator trips is the code:

    code = 128 (1 + Gm Vd / I_D),    Vd = V(vref) - V(vin) = n_p phiT ln(Iin / Iref)

I0 cancels between the diodes, phiT in the WLR (its Gm is I_B / (K phiT)), and the bias current in the ratio of I_D to the WLR tail. Offsets are stored in sequence: the WLR nulls its own output on C_AZ with both inputs on the reference diode, the integrator is reset, and the comparator stores its own trip level last. Nothing is trimmed.

## Block diagram

```
           VDDA
  Iin  ->  [PMOS diode] vin ---+ sel_in                      I_P sink     I_D source
                               |   >-- inp                       |  ped        |  deint
  Iref ->  [PMOS diode] vref --+-+-- inn  [ WLR ]-- gm_out --+---+------+------+----> vdump
                               |    ^       ^                |  int_gm |        (buffer at vrst)
         [precharge] pre ------+----+ naz --+--- az_gm ------+         v
                                   [C_AZ]                     vsum -+-[C_INT]-+- vout --[comparator]-- cmp
                                                                    +--[amp]--+   (vout - vsum against
                                                          vrst ----+  (rst shorts C_INT)  its stored level)
  [constant-gm bias + start-up] --> I_B, I_P, I_D, amplifier, comparator and precharge bias, vrst, vdump
  [sequencer] --> phases, non-overlap, delayed auto-zero, precharge, window, counter, code, valid
```

| block | contents |
|---|---|
| log pair | two sg13_lv PMOS diodes from VDDA, each two 40/0.5 um segments in series, drawn in common centroid |
| WLR | NMOS input pair with diode degeneration and an unequal bump pair (40 um on `inp` above 12 um on `inn`), cascoded output, null pair on C_AZ (1 pF) |
| integrator | amplifier with C_INT (12 pF) in feedback, reset switch, thick-oxide I_P sink and I_D source steered between `vsum` and `vdump` |
| comparator | auto-zeroed stages with offset storage on coupling capacitors, reads `vout - vsum` against the level it stores |
| bias | constant-gm core with start-up, `vrst` and `vdump` buffers |
| precharge | NMOS-input buffer of `vin` that drives `inp` during clocks 491 to 499 |
| sequencer | synthesised logic on sg13g2_stdcell |

## Pins

| pin | direction | description |
|---|---|---|
| `vdda`, `vssa` | supply | analog supply and ground |
| `vddd`, `vssd` | supply | logic supply and ground |
| `vin` | analog input | the input current is drawn from this node, 2 nA to 2 uA |
| `vref` | analog input | the reference current is drawn from this node, 63 nA |
| `clk` | input | 5 MHz clock |
| `rst_n` | input | asynchronous reset, low active; the sequencer restarts in auto-zero |
| `code[7:0]` | output | result, registered once a conversion, clock 384 |
| `valid` | output | high from the fifth conversion after reset |
| `under` | output | the comparator was high at the first de-integration sample (code 0) |
| `over` | output | no trip by clock 383 (code 255) |
| `window` | output | high during the integration, clocks 0 to 127; the input may change as it falls |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| `vdda`, `vddd` | 1.08 | 1.2 | 1.32 | V |
| temperature | 0 | 27 | 85 | C |
| clock | | 5 | | MHz |
| input current | 2 | | 2000 | nA |
| reference current | | 63 | | nA |
| source shunt at `vin` and `vref` | 1 | | | GOhm |
| source capacitance at `vin` | | | 0.5 | pF |

The input must be steady while `window` is high. A change should land just after `window` falls, which leaves the input diode 74 us to settle before the next integration.

## Electrical characteristics

Minimum, typical and maximum are taken over the four corners of the specification: tt (1.2 V, 27 C), slow_cold (slow, 1.08 V, 0 C), slow_hot (slow, 1.08 V, 85 C) and fast_hot (fast, 1.32 V, 85 C). Typical is tt. Each figure comes from one whole `signoff run signoff/corlex.toml`. The run column says what was simulated: "extracted" is a transistor bench with the drawn core extracted and every other block from its schematic with estimated wire loads, "model" is the real-number model with that corner's parameters from the block benches, "flow" is the routed sequencer timed by OpenSTA, and "sequencer" is its testbench in Icarus.

| parameter | min | typ | max | unit | run |
|---|---|---|---|---|---|
| resolution | | 8 | | bits | |
| conversion rate | | 10 | | kS/s | |
| code at 2 nA | 25 | 27 | 31 | | extracted, `converter` |
| code at 63 nA | 128 | 128 | 128 | | extracted, `converter` |
| code at 2 uA | 223 | 228 | 232 | | extracted, `converter` |
| span, 2 nA to 2 uA | 192 | 201 | 207 | codes | extracted, `converter` |
| span predicted, 10 mismatch samples at each corner | 188.7 | | 210.9 | codes | extracted, `scale` |
| step at tt, 60 dB over the span | | 0.30 | | dB/code | extracted, `converter` |
| DNL, 1024-point ramp | 0.21 | 0.21 | 0.24 | LSB | model |
| INL, 1024-point ramp | 1.40 | 1.75 | 1.75 | LSB | model |
| INL, 1024-point ramp, fast and hot at 1.08 V and slow and cold at 1.32 V | | | 2.14 | LSB | model |
| INL, 1024-point ramp, slow transistors with best-case passives at 1.08 V and 0 C | | | 2.04 | LSB | model (`signoff/passives.toml`) |
| code at Iin = Iref, 10 mismatch samples at each slow corner | -0.76 | | 1.23 | LSB from 128 | extracted, `residual` |
| input-referred noise, 27 C and 85 C at tt | | 0.372 / 0.358 | | LSB rms | extracted, `noise` (estimate) |
| `vin` error after a step from 2 uA to 2 nA | -0.27 | -0.10 | -0.05 | LSB | extracted, `converter` |
| error of the diode current before each window, 2 nA to 2 uA | 0.003 | 0.004 | 0.011 | % | extracted, `converter` |
| mean `vin` error at 2 nA from the precharge | -0.08 | 0.03 | 0.08 | LSB | extracted, `kick` |
| the same, 10 mismatch samples at each corner | -0.31 | | 0.499 | LSB | extracted, `kick` |
| current drawn from `vin` by the precharge buffer | 0.23 | 0.43 | 1.59 | pA | extracted, `kick` |
| analog supply power at tt, 10 kS/s | | 11.2 | | uW | extracted, `power` |
| logic power at tt, 5 MHz | | 18.4 | | uW | flow, `flow` |
| first valid code after reset | | 5 | | conversions | sequencer |
| I_D settled after a 10 us supply ramp | 162 | 224 | 304 | us | extracted, `startup` |

The DNL and INL are the model's, over 1024 inputs spaced evenly in ln(Iin) from 2 nA to 2 uA. A code's width is the number of inputs that give it, and its centre the mean ln(Iin) of those inputs. INL is taken against the straight line of code against ln(Iin) through the centres of the first and last codes that the ramp covers whole. With about five inputs a code, the widths carry about 0.2 LSB of counting error. At every crossing of 1.08 and 1.32 V with 0 and 85 C on typical, slow and fast transistors, each with its own passives, the model's INL is 1.32 to 2.14 LSB. With passives against transistors, slow transistors with best-case passives and fast ones with worst-case passives at 0 and 85 C with 1.08 and 1.32 V, it is 1.34 to 2.26 LSB, the worst on fast transistors with worst-case passives at 85 C and 1.08 V (`make crossings`, crossings note).

The model and the transistors agree on the span at tt within one code (202 and 201 codes).

## Transfer curve

![Code against input current, model at each corner and the converter bench's three inputs](datasheet/transfer.png)

The lines are the model at each corner. The circles are the whole converter on transistors (extracted core) at 2 nA, 63 nA and 2 uA, and the crosses the converter at seven inputs from `make transfer` (tt, slow_cold and fast_hot; transfer note). The step grows slightly from the low end to the top, because the input diode leaves weak inversion near 2 uA. The WLR's bump pair is made asymmetric to take most of that out.

## Linearity

![DNL and INL of the model at each corner](datasheet/linearity.png)

## Conversion timing

One conversion takes 500 clocks (100 us). Integration starts and ends on rising clock edges. Switch pairs that must not overlap move half a clock apart.

| clocks | phase |
|---|---|
| 0 to 127 | integration: `inp` on `vin`, WLR and I_P on `vsum`, `window` high |
| 128 to 383 | de-integration: I_D on `vsum` until the comparator trips; `cmp` is sampled on falling edges |
| 384 | `code`, `under` and `over` registered |
| 384 to 489 | auto-zero of the WLR on C_AZ with both inputs on `vref`, integrator reset, comparator reset |
| 490 to 497 | WLR offset held; `rst` opens at 497 |
| 491 to 499 | `pre`: the buffer precharges `inp` to `vin` |
| 498 | comparator stores its level |

![Model conversion at 2 uA and tt: voltage across C_INT and the controls](datasheet/timing.png)

The trip is sampled on the falling edge half a clock after each de-integration edge, so the code is the de-integration time in clocks, rounded to the nearest clock. A comparator already high at the first sample gives code 0 with `under`, and no trip by clock 383 gives 255 with `over`. `valid` stays low for four conversions after reset, while the slope currents and the WLR's stored offset settle.

## Input settling

The converter bench steps the input from 2 uA to 2 nA just after `window` falls and reads `vin` at the start of the next integration against its settled 2 nA level. The error is within 0.5 LSB at every corner (table above). The next window opens 74 us after the step, and the design keeps the input node's time constant at 2 nA (its capacitance times n_p phiT / 2 nA) under about 20 us with the source's 0.5 pF.

## Noise

ngspice has no periodic noise analysis, so the noise is an estimate. The `noise` bench runs .noise in each phase of the conversion at that phase's own operating point, refers every term to the comparator input, where one LSB is I_D T / C_INT with I_D and C_INT measured by the bench, and adds the terms in power.

- The WLR, log pair and I_P are taken from a .noise of the integrate state, weighted by the 25.6 us integration window. I_D is taken from a .noise of the de-integration state, weighted by the de-integration that follows (128 clocks times the integrated current over I_D, 229 clocks at 2 uA). Both currents come from the bias cell, so a third .noise with both on the summing node gives the part they share, which cancels where the two windows match in length. That part is taken as in phase.
- The noise stored on C_AZ at the end of auto-zero (the kT/C of the null loop, held through the conversion) comes from a .noise of the closed null loop.
- The integrating amplifier's noise moves `vsum`, and the charge that the summing node's capacitance takes with it appears across C_INT. A .noise with the reset open and every current parked on `vdump` gives that voltage. The comparator samples it when its auto-zero opens and again at the trip, up to 77 us later, so the estimate takes the difference of the two samples, in which noise slower than the hold cancels.
- The comparator's own noise is referred to its input by its gain. The level stored when its auto-zero opens comes from a .noise in auto-zero across its 0.3 pF storage capacitor. The trip comes from a .noise out of auto-zero at its trip point, read at its third stage, so that the comparator's own roll-off sets the band. The two samples combine as the amplifier's do.

| term at tt (LSB rms) | 27 C | 85 C |
|---|---|---|
| integration and de-integration, at 2 uA | 0.261 | 0.233 |
| held null-loop noise | 0.217 | 0.221 |
| integrating amplifier | 0.002 | 0.002 |
| comparator | 0.151 | 0.158 |
| total, worst of 2 nA, 63 nA and 2 uA (at 2 uA) | 0.372 | 0.358 |

The largest part is I_D's noise over the long de-integration at 2 uA, most of it the bias cell's own noise, which the mirror row of 16 um devices keeps within the specification's 0.4 LSB (noise de-integration note). These figures are from the whole sign-off run on a clean clone (`noise` bench).

## Power

The analog supply draws 11.2 uW at tt and 10 kS/s, with the input and reference currents excluded (`power` bench, one conversion at 63 nA). The sequencer, placed and routed by the kit's OpenROAD flow, takes 18.4 uW at 5 MHz on the typical library (1.2 V, 25 C), nearly all of it in the clock tree and the registers' clock pins (`flow` bench, OpenSTA's report of the routed block). It has 308 cells on 4,948 um2 (the flow's final report), meets setup with 4.57 ns and hold with 0.13 ns to spare at the worse of its slow and fast corners with a 5 % derate, and routes with no violation.

## Layout

The log pair and the WLR with C_AZ are drawn in common centroid. The other blocks are schematics.

| cell | area | picture |
|---|---|---|
| log pair | 743 um2 | ![log pair](layout/logpair.png) |
| WLR with C_AZ | 65,133 um2 | ![WLR](layout/wlr.png) |

## Plots

The PNGs under `doc/datasheet/` are generated by `make datasheet-plots` (`python/corlex/datasheet_plots.py`) from the outputs of the whole sign-off run, and each says so in its footer. The layout pictures come from `make layout-picture`.
