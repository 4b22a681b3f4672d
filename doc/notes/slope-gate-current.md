# Slope currents: gate current of the gate line

The NMOS gate line `nsg` draws a gate current of about 3 pA per um2 of gate at fast_hot and about 0.35 pA/um2 at tt. The boost mirror supplies that current together with the diode's drain current, so the diode sees the boost current less the gate current of the whole line. I_P and the I_D copy are set by their own drain currents at the line's voltage, and the gate current that enters a unit leaves through its lower segments, so it does not reach the unit's drain.

We read the branch currents with zero-volt meters in an operating-point run of the `integrator` bench circuit:

| figure (single-segment diode MG0) | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| boost current into `nsg` (nA) | 510.3 | 400.3 | 527.2 | 752.7 |
| diode drain current (nA) | 507.5 | 399.8 | 525.9 | 727.4 |
| gate current of the line (nA) | 2.8 | 0.5 | 1.2 | 25.3 |
| unit drain current (nA) | 63.41 | 49.88 | 66.00 | 87.27 |
| unit source current (nA) | 64.70 | 50.11 | 66.58 | 98.97 |
| eight unit drains against the diode drain | 0.9996 | 0.9982 | 1.0040 | 0.9598 |

At fast_hot the line's gate current takes 3.4 % of the boost current and the stack carries 4.0 % less than an eighth of the single segment, which together give the 7.4 % fall of alpha. The unit's own gate current there is 13 % of its drain current, while in the single segment, which carries eight times the current on an eighth of the area, it is 0.2 %.

## What failed

1. A gate diode of eight slope units in parallel makes the drain ratio exact (eight unit drains against the diode drain 0.9998 at tt, 0.9967 at fast_hot), but it quadruples the line's area. The line's gate current rose to 105 nA at fast_hot (14 % of the boost current), and alpha on the `startup` bench fell to 0.452 there against 0.518 at tt. The larger line also settled at 470 us (slow_hot) against 424 us.
2. An NMOS follower (10/4 um) from VDDA, with its gate on the diode's cascode drain and its source on `nsg`, supplies the gate current from VDDA. On an operating-point run I_P / `ibias_slope` was 0.499 at tt and 0.491 at fast_hot. With a 10 pF and 650 kOhm lead network on the diode drain and a 1/8 um sink of about 1 uA, the `startup` bench fell into a limit cycle at every corner (I_D at the end 210 nA at tt, `nsg` between 0.18 and 0.90 V with a period of about 130 us at fast_hot). The follower charges the line from VDDA while the diode drain runs ahead, and the line can fall back only at the sink current. A 1/1 um sink with 20 pF and 330 kOhm, or a 2/1 um sink with 20 pF and 180 kOhm, settled at slow_cold with ringing and still oscillated at fast_hot.

The cell keeps the single-segment diode. A fix must take the line's gate current from outside the diode branch and must start without overshoot, for example with a pull-down on `nsg` that is as strong as the follower's pull-up.

## Fix
The slope units, the gate diode MG0 and the error-pair tail MT0 are thick-oxide NMOS (`sg13_hv_nmos`). A unit is eight 20/25 um segments in series (4000 um2, W/L 0.1, so that it stays in strong inversion for matching) and MG0 is one segment. In a DC sweep at fast_hot a thick-oxide stack of eight 6/75 um segments drew under 0.1 pA of gate current at about 90 nA of drain current, where the thin-oxide stack drew 10 nA at 84 nA. The line sits at 0.59 V (fast_hot) to 0.71 V (slow_cold), too high for the boost mirror's output cascode, so MB5 was removed and MB4 feeds `nsg` directly.

Operating-point runs of the `integrator` bench circuit, I_D against `ibias_slope`:

| I_D / `ibias_slope` | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| thin-oxide line | 0.4964 | 0.4985 | 0.5007 | 0.4603 |
| thick-oxide line | 0.5145 | 0.5115 | 0.5127 | 0.5144 |
| `nsg` (V), thick-oxide line | 0.659 | 0.710 | 0.657 | 0.595 |

The ratio sigma is 0.24 % over the ten samples at tt (`integrator` bench), the nominal ratio error at most 0.006 % at any corner, and the line settles sooner (`startup` bench, id_settle_us 260 us at slow_cold against 343 us).
