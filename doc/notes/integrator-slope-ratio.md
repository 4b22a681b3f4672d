# Integrator: I_D to I_P ratio

The slope currents now come from one NMOS gate line `nsg` and a regulated PMOS mirror. I_P and the copy that feeds the PMOS reference are identical units of eight 20/25 um thick-oxide segments in series, each with a 4/8 um cascode. The copy sinks from the PMOS reference drain `dref`. The reference (6/150 um, cascoded) and I_D (the same) share the gate line `pg`, which is not diode-connected. A small error pair (MF0, MF1) compares `dref` with `vrst` and sinks current from a PMOS diode MX0 on `pg`, so the pair drives `pg` in both directions through the 1/gm of that diode, and the gate leakage of both mirror gates is carried by MX0's branch. At DC the current through the reference cascode equals the copy's current by Kirchhoff's law at `dref`, whatever the leakage and the loop gain. CD (12 pF on `dref`) sets the dominant pole.

| figure (`integrator` bench, schematic, thin-oxide units of eight 6/75 um segments) | tt | slow_cold | slow_hot | fast_hot | fast_hot, 1.08 V |
|---|---|---|---|---|---|
| ratio error (%) | -0.0005 | -0.0014 | +0.0067 | +0.055 | +0.051 |
| I_P (nA) | 63.4 | 49.9 | 66.0 | 87.2 | 83.4 |
| headroom to VDDA (mV) | 462 | 395 | 313 | 412 | 204 |

With the thick-oxide units (slope gate-current note) the same bench gives:

| figure (`integrator` bench, schematic, thick-oxide units of eight 20/25 um segments) | tt | slow_cold | slow_hot | fast_hot | fast_hot, 1.08 V |
|---|---|---|---|---|---|
| ratio error (%) | -0.0037 | -0.0037 | -0.0060 | -0.0049 | -0.0059 |
| I_P (nA) | 65.0 | 50.6 | 66.8 | 96.5 | 92.0 |
| headroom to VDDA (mV) | 459 | 394 | 313 | 391 | 185 |

With the thick-oxide units, ten mismatch samples at tt give a sigma of 0.240 %. Before them, ten samples gave 0.248 % and thirty 0.237 % (limit 0.4 %). With the thin-oxide tail MT0, the gate loop crossed over at 8.6 kHz (tt), 6.3 kHz (slow_cold), 6.6 kHz (slow_hot) and 11.5 kHz (fast_hot) with 67, 72, 72 and 61 degrees of phase margin, from an AC run with the loop broken at the MF0 gate. With the thick-oxide tail the `slope_loop` bench now holds it as a row: 65.2, 68.8, 69.6 and 61.2 degrees, from `signoff sim signoff/corlex.toml slope_loop` on the tree with the matched scale mirrors (loop-gain note).

The thin-oxide fast_hot error of +0.055 % was the drain difference between the bench's measuring point and `dref`. Both currents are read at `vdump`, 12 mV below `vrst` at fast_hot, while `dref` sits at the `vrst` level, and the cascodes there had the least gain.

## Earlier attempts
With the diode-connected first-cut mirror the error was -0.28 % at tt and -0.76 % at fast_hot with 1.08 V, from the gate leakage of the PMOS gates, and ten samples gave a sigma of 0.99 %. Four attempts at driving the gate line failed:

1. A five-transistor amplifier held `dref` at `vrst` with 2 pF of Miller capacitance to the gate line. The ratio and the matching were met, but the amplifier slewed the gate line at about 1 mV/us, and the 40 pF NMOS line, fed by the bias current alone, sank nothing for the first 100 us. On the `startup` bench at slow_cold I_D was still 3 % high 400 to 500 us after the ramp.
2. An NMOS follower on the gate line fell into a limit cycle (`dref` between 0.15 V and 1.5 V, period 7 us), because it pulled up hard and down only at its bias current, with the Miller capacitor tying the amplifier output to `dref`.
3. Clamps on `dref` and start-up helpers left the limit cycle or did not start.
4. An NMOS follower used as the diode connection lifted the reference drain by its own gate-source voltage, and the cascode fell into triode (I_D 40 % high at slow_cold).

The present loop differs in three ways: the gate line sees a diode (1/gm of MX0), so it has no slow high-impedance node beside `dref`; the error pair moves `pg` with the same strength in both directions; and the NMOS line has its own boosted diode (see the note on the slope start-up).

## Lead zero on CD
A 1.5 MOhm rhigh in series with a 6 pF CD, meant to halve CD for faster slewing, made the loop unstable: the loop gain stayed flat above the zero and crossed over at 2.3 to 3.1 MHz with negative phase margin, and I_D at the end of the `startup` run was 10 nA at slow_cold. CD stays at 12 pF without a resistor.
