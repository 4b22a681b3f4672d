# Integrator: I_D to I_P ratio, four attempts

The I_D mirror is a diode-connected PMOS pair (1/50 um, cascoded) fed by an NMOS copy of the slope reference. The gate leakage of both PMOS gates is taken from the reference branch, so I_D sits below I_P. On the `integrator` bench with the real excursion and the rppd bias the error is -0.28 % at tt and -0.76 % at fast_hot with 1.08 V, against +/-0.12 %. Ten mismatch samples at tt give a sigma of 0.99 % against 0.4 %. From the kit's width mismatch (4 nm on any width) we estimate 0.57 % for the 1 um PMOS pair and 0.38 % for the 1.5 um NMOS pair, the largest terms, so both pairs must become wider, which means larger gates at the same overdrive.

## Attempt 1: amplifier on the gate line
The PMOS reference was taken out of its diode connection. A five-transistor amplifier (NMOS pair, a few nA) held the reference drain `dref` at `vrst` and drove the gate line, with 2 pF of Miller capacitance from `dref` to the gate line. Both PMOS devices then see the same drain voltage, the cascodes go, and the amplifier supplies the gate leakage. With 2/100 um PMOS and 3/400 um NMOS devices:

- ratio error within 0.02 % at every corner and at fast_hot with 1.08 V (`integrator` bench);
- mismatch sigma 0.30 % to 0.40 % at tt over ten samples (two draws);
- loop phase margin 65 to 78 degrees at a crossover of 3 to 6 kHz.

It failed at start-up. The amplifier slews the 5 pF of gate line and Miller capacitor at about 1 mV/us, and the 1200 um2 NMOS gates put about 40 pF on the slope line. On the `startup` bench at slow_cold I_D was still 3 % high 400 to 500 us after the supply ramp, where the converter already counts.

## Attempt 2: follower on the gate line
An NMOS follower (200 nA) drove the gate line from the amplifier output, with the Miller capacitor moved to the follower's gate. The small-signal phase margin was 74 to 112 degrees at 39 to 360 kHz. On the `startup` bench the loop fell into a limit cycle: the follower pulls the gate line up quickly but down only at its bias current, and the Miller capacitor ties the amplifier output to `dref`, which swung between 0.15 V and 1.5 V with a period of about 7 us.

## Attempt 3: clamps and start-up helpers
Clamping `dref` to `vdump` with two long NMOS diodes left the limit cycle (0.2 V to 0.8 V). Returning to attempt 1 with two helpers that pull the gate line hard when `dref` leaves its range did not start either, because with the 40 pF slope line the NMOS copy sinks nothing for the first 100 us and `dref` sits at VDDA.

## Attempt 4: NMOS follower as the diode connection
With the cascoded first-cut mirror, an NMOS follower from the reference drain onto the gate line (and 2 pF on the reference drain) supplies the gate leakage without a Miller path. The follower lifts the reference drain by its own gate-source voltage, so the cascode MD1 falls into triode and the reference's drain no longer matches I_D's. The `integrator` bench gave I_D 40 % above I_P at slow_cold, where the drain reference sits at 0.67 V with VDDA at 1.08 V.

## State
The cell keeps the first-cut mirror. The remaining route is an amplifier whose output stage drives the gate line in both directions with a dominant pole at `dref` and no Miller path to the amplifier output, together with a start-up charge path for the slope line so that the larger NMOS gates do not slow the first conversions.
