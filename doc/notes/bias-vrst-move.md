# vrst move over a conversion

## What failed
The `power` bench (whole converter at tt) gave a `vrst` move of 985 uV over a conversion against 120 uV, with kicks of +0.41 mV at the end of integration and -0.57 mV at the trip, on a node of about 1.5 MOhm with no buffer.

## Cause
The kicks came through the comparator. Its inverting input sat on `vrst`, and its PMOS input pair swings its tail node by several hundred mV when `vout` crosses and when the preamplifier clamps, which couples into `vrst` through the gate-source capacitance of the input device. The comparator input now sits on `vsum`, which the integrating amplifier holds.

## Figures
A scratch testbench with the bias cell and its real loads (log pair and WLR, switches, integrator, comparator), driven through one conversion at Iin = Iref by kit buffers, with an ammeter in each load's `vrst` pin, gives at tt:

| figure | value |
|---|---|
| `vrst` move, peak to peak | 88 uV |
| largest kick, end of integration | +46 uV, then -37 uV within 0.8 us |
| mean level, integration against de-integration | 0.3 uV |
| DC current into the WLR's `vrst` pin | -3.8 pA in both phases |
| DC current into the integrator's `vrst` pin | +0.3 pA, then -0.8 pA |

With the comparator's inverting input moved back onto `vrst`, the same testbench gives 564 uV peak to peak and a 95 uV lower level through de-integration than through integration. The `power` bench with the current netlists gives 81 uV at tt. No buffer was added to `vrst`, because the node now meets its row with about 30 % to spare and a buffer would add its own offset and noise to the level that every block shares.
