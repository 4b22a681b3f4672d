# Loop gain of the slope gate loop, the vdump follower and the WLR cascode

Three feedback loops sit inside the analog cells, each closed through a gate node that no port reaches:

- the slope gate loop of the integrator, where the error pair MF0/MF1 compares `dref` with `vrst` and drives the PMOS gate line `pg`, which sets the reference MD0 and the I_D source MD2,
- the `vdump` follower of the bias cell (MP8 tail, MP9/MP10 pair, MN4/MN5 mirror, C2 on the output),
- the regulated cascode of the WLR output, where the booster M30 senses `sink_mirror` and drives the gate of the cascode M19 through the `boost` node.

Each bench cuts its loop at one gate. `python/corlex/loop_bench.py` copies the cell from the netlist of the run (the extracted WLR, or the schematic of the other cells) and moves every MOS gate on the named net to a port of its own. The deck places a voltage source across the cut and a current source into the gate side, and combines the two injections as Middlebrook's double injection, so each side keeps its own loading.

| bench | cut | driving side | gate side |
|---|---|---|---|
| `slope_loop` | `dref` to the MF0 gate | cascoded drain of MD0 with the 12 pF CD | MF0 |
| `vdump_loop` | `vdump` to the MP10 gate | follower output with C2, the wire and every steered source | MP10 |
| `cascode_loop` | `boost` to the M19 gate | M30 drain against the M28 and M29 sources | M19 |

The whole analog top is instantiated around the open cell, with the log pair, WLR, switches, integrator, precharge, comparator and bias cells and the top's estimated wire loads. The controls are held in one phase of the conversion. The reset switch stays closed in every phase, so that the amplifier carries the summing node's current at DC, and the comparator is held in its own auto-zero. The benches run these phases:

- `slope_loop` with I_D on `vdump` (integration) and on `vsum` (de-integration),
- `vdump_loop` in integration (I_D into `vdump`), de-integration (I_P out of `vdump`, WLR parked there) and auto-zero (both slope currents on `vdump`),
- `cascode_loop` in auto-zero (output on `naz`), integration at 2 nA, 63 nA and 2 uA (output on `vsum`) and parked (output on `vdump`).

The row takes the worst phase. The cascode bench sets both sources for the shunt's share, so that the diodes carry the named currents, and holds `naz` at the level that its own auto-zero phase stored. At nominal devices that level is 14 mV (tt) to 45 mV (fast_hot) below `vrst`.

We checked the arithmetic of the decks on a two-stage transconductance loop whose loop gain is known in closed form. The deck gave a crossover of 7.957 MHz and a phase margin of 1.58 degrees, and the closed form gave the same. A loop with positive feedback shows a loop phase of 180 degrees at 10 mHz, so each bench prints that phase for every phase of the conversion. It is within 9 degrees of zero in every run of this note.

## Results

From `signoff sim signoff/corlex.toml slope_loop vdump_loop cascode_loop` at the four corners, nominal devices, the WLR and log pair extracted and every other block from its schematic. The first three lines of each loop are from the tree with the matched scale mirrors (scale matching note), and the last line from the tree before it.

| figure | tt | slow_cold | slow_hot | fast_hot | row |
|---|---|---|---|---|---|
| slope loop phase margin (deg) | 65.2 | 68.8 | 69.6 | 61.2 | at least 55 |
| slope loop crossover (kHz) | 9.3 | 7.6 | 7.3 | 11.4 | |
| slope loop gain at 10 mHz (dB) | 92.9 | 101.0 | 79.9 | 71.0 | |
| slope loop phase margin before (deg) | 64.4 | 68.2 | 69.1 | 59.9 | |
| vdump loop phase margin (deg) | 90.5 | 90.5 | 90.7 | 90.4 | at least 55 |
| vdump loop crossover (kHz) | 524 | 416 | 413 | 677 | |
| vdump loop gain at 10 mHz (dB) | 31.7 | 32.4 | 30.9 | 30.8 | |
| vdump loop phase margin before (deg) | 90.5 | 90.5 | 90.7 | 90.4 | |
| cascode loop phase margin (deg) | 78.3 | 78.1 | 79.2 | 79.4 | at least 55 |
| cascode loop crossover (kHz) | 569 | 451 | 480 | 739 | |
| cascode loop gain at 10 mHz (dB) | 34.0 | 35.4 | 32.3 | 31.5 | |
| cascode loop phase margin before (deg) | 80.6 | 80.8 | 81.5 | 81.2 | |

The larger turnaround mirror (M17, M18 at 16/12 um) loads `sink_mirror` and takes about 2 degrees off the cascode loop.

The worst phase is de-integration for the follower (about 0.6 degrees below integration) and integration at 2 nA for the cascode (about 2.5 degrees below the other phases). The two phases of the slope loop agree within 0.01 degrees, because the cascode MD3 keeps the steering of I_D away from `pg`.

With the thin-oxide error-pair tail the slope loop had 67, 72, 72 and 61 degrees (I_D to I_P ratio note). With the thick-oxide tail it had 64.4, 68.2, 69.1 and 59.9 degrees before the scale mirrors changed, 1 to 4 degrees less. We did not trace the difference to a single pole.

One run of each bench at tt on one thread takes about 11 s (`slope_loop`), 13 s (`vdump_loop`) and 24 s (`cascode_loop`), with the extraction of the core included.

## Mismatch and crossings

These runs are outside the rows, from a scratch copy of the configuration, on the tree before the scale mirrors changed.

| run | slope loop (deg) | vdump loop (deg) | cascode loop (deg) |
|---|---|---|---|
| fast_hot, 10 samples, seed 11 | 59.4 to 60.1 | 90.3 to 90.4 | 81.0 to 81.6 |
| fast_hot_low | 60.9 | 90.5 | 81.4 |
| slow_hot_high | 68.3 | 90.6 | 81.3 |
| slow_cold_bcs | 61.6 | 90.3 | 80.5 |
| fast_hot_wcs | 66.8 | 90.7 | 81.7 |

The slope loop loses margin with best-case capacitors, since CD sets its dominant pole (slow_cold 68.2 degrees, slow_cold_bcs 61.6 degrees). Its least margin is 4.4 degrees, at fast_hot with mismatch.
