# Corlex

Corlex is a logarithmic current-to-digital converter on IHP SG13G2. It turns a leakage-replica current of 2 nA to 2 uA into an 8-bit code at 10 kS/s, with 0.3 dB per code, so that firmware can compare leakage across power domains in decibels.

It is a dual-slope converter whose offsets are stored in sequence. Two sg13_lv PMOS diodes, hung from VDDA and never switched, take the log of the input and of a 63 nA reference. A wide-linear-range transconductor (the WLR), whose range tracks the thermal voltage, turns their difference into a current that is integrated on C_INT (12 pF) for 128 clocks together with a pedestal I_P. A de-integration current I_D = I_P brings the integrator back, and the counter gives

    code = 128 (1 + Gm Vd / I_D) = 128 + (128 / alpha) (n_p / K) ln(Iin / Iref)

I0 cancels in the diode pair, phiT in the WLR, and the bias current in the ratio of I_D to the WLR tail. The WLR stores its own offset on C_AZ with both inputs on the reference diode, the integrator is reset next, and the comparator, which stores its own output offset, opens its switch last, so every earlier switch's charge lands inside its stored threshold. The comparator compares `vout` with `vsum`, the voltage across C_INT, so the amplifier's small shift of the summing node between phases cancels.

Once the offset is held, a small buffer of `vin` precharges `inp` for 1.6 us, so that closing `sel_in` takes almost no charge from the 2 nA diode. The sequencer exports the integration window as `window`, and the input may change as it falls, 74 us before the next window.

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
  [sequencer, SystemVerilog] --> phases, non-overlap, delayed auto-zero, precharge, window, counter, code, valid
```

## Results

| figure | tt | slow_cold | slow_hot | fast_hot | limit | bench |
|---|---|---|---|---|---|---|
| code at 2 nA / 63 nA / 2 uA | 27 / 128 / 228 | 31 / 128 / 223 | 27 / 128 / 228 | 25 / 128 / 232 | monotonic | `converter` |
| span (codes) | 201 | 192 | 201 | 207 | 185 to 215 | `converter` |
| span predicted, 10 mismatch samples (codes) | 196.5 to 204.5 | 188.7 to 196.9 | 198.5 to 205.0 | 204.0 to 210.9 | 185 to 215 | `scale` |
| code at 63 nA | 128 | 128 | 128 | 128 | 125 to 131 | `converter` |
| `vin` error after a step from 2 uA to 2 nA (LSB) | -0.10 | -0.05 | -0.27 | -0.24 | within 0.5 | `converter` |
| input current error before the window (%) | 0.004 | 0.003 | 0.003 | 0.011 | at most 1 | `converter` |
| `vout` headroom at 2 uA (mV) | 485 | 415 | 335 | 436 | at least 150 | `converter` |
| model DNL, 1024-point ramp (LSB) | 0.21 | 0.24 | 0.21 | 0.22 | at most 0.5 | `model` |
| model INL, 1024-point ramp (LSB) | 1.75 | 1.40 | 1.40 | 1.58 | at most 3 | `model` |
| model INL with the other supply, slow_cold at 1.32 V and fast_hot at 1.08 V (LSB) | | 1.88 | | 2.14 | at most 3 | `model` |
| model INL, slow transistors with best-case passives at 1.08 V and 0 C (LSB) | | 2.04 | | | at most 3 | `model`, `signoff/passives.toml` |
| model span against the converter's at tt (codes) | 202 against 201 | | | | within 3 | `model`, `converter` |
| residual at Iin = Iref, 10 seeds (LSB) | | -0.76 to 1.23 | -0.60 to 0.96 | | within 3 | `residual` |
| residual, nominal devices (LSB) | | -0.01 | 0.01 | | within 0.5 | `residual` |
| input kick at 2 nA (LSB) | 0.03 | 0.08 | 0.07 | -0.08 | within 0.5 | `kick` |
| input kick, 10 mismatch samples (LSB) | -0.20 to 0.42 | -0.18 to 0.499 | -0.15 to 0.44 | -0.31 to 0.24 | within 0.5 | `kick` |
| offset-loop phase margin (deg) | 81.5 | 83.3 | 81.9 | 79.4 | at least 55 | `offset_loop` |
| integrator phase margin (deg) | 88.2 | 95.9 | 89.6 | 78.4 | at least 55 | `integrator_amp` |
| slope gate loop phase margin (deg) | 64.6 | 68.4 | 69.2 | 60.4 | at least 55 | `slope_loop` |
| `vdump` follower phase margin (deg) | 90.5 | 90.6 | 90.8 | 90.5 | at least 55 | `vdump_loop` |
| WLR cascode phase margin (deg) | 79.0 | 78.7 | 79.9 | 80.2 | at least 55 | `cascode_loop` |
| precharge buffer phase margin, `pre` open / closed (deg) | 97.5 / 81.0 | 105.7 / 94.8 | 94.9 / 84.9 | 84.7 / 72.5 | at least 55 | `precharge_loop` |
| comparator delay (ns) | 25.8 | 41.2 | 31.2 | 11.4 | at most 60 | `comparator` |
| comparator trip error (LSB) | -0.13 | -0.21 | -0.16 | -0.06 | within 0.3 | `comparator` |
| comparator trip error, 10 samples (LSB) | -0.15 to -0.10 | -0.24 to -0.17 | -0.17 to -0.12 | | within 0.3 | `comparator` |
| I_D against I_P (%) | -0.023 | -0.026 | -0.028 | -0.019 | within 0.12 | `integrator` |
| I_D against I_P, 10 samples, sigma (%) | 0.24 | | | | at most 0.4 | `integrator` |
| I_D settled after power-up (us) | 224 | 304 | 265 | 162 | at most 424 | `startup` |
| stored WLR offset after four auto-zeros (LSB) | under 0.0001 | 0.025 | 0.001 | under 0.0001 | at most 0.1 | `null_settle` |
| bias start-up from a 10 us ramp | starts | starts | starts | starts | starts | `startup` |
| input noise, 27 C / 85 C (LSB rms) | 0.372 / 0.358 | | | | at most 0.4 | `noise` (estimate from .noise) |
| `vrst` move over a conversion (uV) | 85.9 | | | | at most 120 | `power` |
| analog power (uW) | 11.2 | | | | at most 20 | `power` |
| sequencer testbench failures / unknown outputs after reset | 0 / 0 | | | | 0 | `sequencer` |
| sequencer setup / hold slack, worse of slow and fast, 5 % derate (ns) | 4.57 / 0.13 | | | | at least 0 | `flow` |
| sequencer route violations | 0 | | | | 0 | `flow` |
| logic power at 5 MHz, typical library (uW) | 18.4 | | | | reported | `flow` |

Every figure above comes from one whole `.ci/run` on a clean clone of this tree (`signoff run` on `signoff/corlex.toml`, and on `signoff/passives.toml` for the row that names it), at the corners of the specification's limits, with the drawn core extracted and every other block from its schematic with estimated wire loads (the run's own words for such a row are "met on the schematic", since part of the bench is schematic). A range is the spread over the row's mismatch samples. `doc/datasheet.md` gives the same figures as the IP's datasheet.

The `model` bench runs the `logpair`, `wlr`, `integrator`, `comparator` and `kick` decks again at its corner, on the same cells, takes the model's parameters from their logs (`python/corlex/model_params.py`) and runs the real-number model (`model/corlex_model.sv`) under the sequencer RTL in Icarus. The kick deck runs there at seven input levels, so the model carries the precharge's remaining disturbance of `vin` against the input current.

The sequencer's testbench runs around the model, with the model's parameter file from the `model` bench at tt kept in `tests/cases/`. It checks every code against the code that the model's transfer gives for the integration and hold that the sequencer produced, scans the input from 0.3 nA to 30 uA so that every code, `under` and `over` come up, and stops the clock and resets in each phase. The sequencer goes through the kit's OpenROAD flow with one script (`flow/run.sh`) and is timed by OpenSTA on the routed block, one Liberty corner at a time.

Four planted faults are caught: an integrator compensation slip (`integrator_phase_margin`), a sequencer auto-zero ordering slip (`sequencer_bench`), the WLR's bump device on `inn` wired to `inp` in the schematic and the layout script (`model_dnl`) and, in `signoff/core.toml`, a gate of the reference diode wired to the input diode in the log pair's layout script (LVS).

The span holds at every corner, and over ten mismatch samples at every corner on the `scale` bench, which computes the span from operating points of the bias cell, the WLR at the log pair's levels with its offset nulled, and the slope chain. The scale's mismatch came from three small mirrors near weak inversion (the WLR's tail and turnaround mirrors and the bias outputs that set alpha), which now have the gate area that their inversion level needs. The WLR's tail mirror also carried 1.09 times I_B at fast_hot, and with its lower half at W/L 1/6 the spread between slow_cold and fast_hot fell from 12 % to 8 %, and the span now meets the stretch goal of 192 to 208 codes at every corner (scale matching note). The whole converter over eight samples at slow_cold and fast_hot, outside CI, is recorded there beside the prediction.

The log diode's moderate inversion at 2 uA expands the top of the range. The WLR's bump pair is unequal, the four fingers of its `inp` device on top of one 12 um finger on `inn`, which tilts the WLR's Gm against the diode. Its leg loads are wide and short enough that the input device stays in saturation at 2 nA on fast, hot transistors at 1.08 V, where `vin` sits only 0.12 V below VDDA. The model's INL is at most 1.75 LSB at the four corners. At every crossing of 1.08 and 1.32 V with 0 and 85 C on typical, slow and fast transistors, and at every pairing of passives against transistors (slow transistors with best-case passives and fast ones with worst-case passives, at 0 and 85 C with 1.08 and 1.32 V), it is 1.32 to 2.26 LSB, the worst on fast transistors with worst-case passives at 85 C and 1.08 V (`make crossings`, crossings note). Three of those conditions are rows of the sign-off: fast and hot at 1.08 V, slow and cold at 1.32 V, and slow transistors with best-case passives at 0 C and 1.08 V, the last in `signoff/passives.toml` (model INL note, note on the model INL at the crossings, note on the model INL with best-case passives). The INL stretch goal of 1.5 LSB is missed. The tilt raises the WLR's Gm flatness figure (4.6 to 18.1 % against 2 %), a row that stays out of reach with its three recorded attempts.

The noise figure is an estimate, since ngspice has no periodic noise analysis. The WLR, log-pair and I_P noise is taken from a .noise of the integrate state weighted by the 25.6 us integration window, I_D's from a .noise of the de-integration state weighted by the de-integration, the held null-loop term from a .noise of the closed null loop, and the integrating amplifier's and the comparator's own noise from .noise runs of their own (datasheet, Noise).

The input kick holds within 0.5 LSB over ten mismatch samples at every corner. The precharge buffer's offset spread is 1.7 mV within the bounds of its gate leakage and drain headroom, and the WLR's bump, with its `inp` device on top, draws no gate current from `vin` at 2 nA (precharge kick note).

The core (the log pair, and the WLR with C_AZ) is drawn in common centroid by two Magic scripts on the kit's device generators, `layout/logpair.tcl` and `layout/wlr.tcl`, and `make layout` writes their GDS under `build/`. Every bench of `signoff/corlex.toml` simulates the extracted core; the other blocks are simulated from their schematics with estimated wire loads.

| drawn cell | area | picture |
|---|---|---|
| `logpair` | 743 um2 | `doc/layout/logpair.png` |
| `wlr` | 65,133 um2 | `doc/layout/wlr.png` |

Every open row, with its figure and reason, is listed in `signoff/pending`.

## Use

A conversion sequence at the typical corner (four settling conversions, then 2 nA, 63 nA, 2 uA and 2 nA again), printing the codes, the span and the input checks:

    make conversion

The tests of the Python measurement code:

    make test

Runs outside CI, whose results are recorded in `doc/notes/`:

| target | what it runs | note |
|---|---|---|
| `make span-prediction` | the span predicted from the `wlr` and `startup` benches at every corner | span scale over the corners |
| `make scale-sources` | each device's one-sigma share of the span, alpha and K at slow_cold | scale over mismatch |
| `make converter-mismatch` | the converter with eight mismatch samples at slow_cold and fast_hot, beside the `scale` prediction | scale over mismatch |
| `make transfer` | the converter at seven log-spaced inputs at tt, slow_cold and fast_hot, at fast and hot with 1.08 V and at slow and cold with 1.32 V, with the end-point INL | transfer at seven inputs |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, and the model at every crossing of process, supply and temperature | crossings |
| `make logpair-sweep` | the log diode geometry sweep | log pair geometry |
| `make layout-picture` | the pictures of the drawn core | |
| `make flow` | the sequencer through the kit's OpenROAD flow, without the timing report | |
| `make model-params-case` | the model bench at tt, whose parameter file the sequencer testbench reads from `tests/cases/model_params_tt.txt` | |
| `make datasheet-plots` | the datasheet's plots from the last whole sign-off run and the last transfer run | |

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice, xschem, Magic, Netgen, KLayout (and its Python module in `$PYTHON_EXE`), Icarus Verilog, the OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD and Yosys, and the IHP SG13G2 kit under `$PDK_ROOT`. The datasheet's plots need matplotlib, which CI does not install, since it does not redraw them. `.ci/run` builds everything from source and then runs `signoff run` whole on `signoff/core.toml` (the drawn core: DRC, LVS, extraction and one row on each drawn cell), on `signoff/corlex.toml` (every bench and row of the converter), and on `signoff/passives.toml` (the model's INL on slow transistors with best-case passives, a corner that the main configuration does not have). Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.
